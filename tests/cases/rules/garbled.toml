# ecrow template rules
[process
kit = "sky130A"
manufacturing_grid = 0.005

[site]
name = ecrow_hv
width = 0.48 um

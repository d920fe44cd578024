# ecrow template rules
# Lengths in µm

[process]
kit = "sky130A"
manufacturing_grid = 0.005
database_unit = 0.001

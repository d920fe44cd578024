* ecrow__inv_1 schematic
.SUBCKT ecrow__inv_1 A Y VGND VPWR
XMN Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.47 l=0.5
.ENDS

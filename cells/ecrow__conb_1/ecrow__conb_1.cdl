* ecrow__conb_1 schematic
.SUBCKT ecrow__conb_1 HI LO VGND VPWR
XMN LO HI VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP HI LO VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.64 l=0.5
.ENDS

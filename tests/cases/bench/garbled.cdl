* Netlist cut off in the middle of its subcircuit
.SUBCKT ecrow__inv_1 A Y VGND VPWR
XMN Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=

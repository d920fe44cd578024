* ecrow_pfet_f4 schematic
.SUBCKT ecrow_pfet_f4 D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 m=4
.ENDS

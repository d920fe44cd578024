* ecrow_pfet_least schematic
.SUBCKT ecrow_pfet_least D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
.ENDS

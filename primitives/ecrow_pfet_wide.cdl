* ecrow_pfet_wide schematic
.SUBCKT ecrow_pfet_wide D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=5.0 l=1.0
.ENDS

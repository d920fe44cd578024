* ecrow_guard_ring schematic
* The p ring ties the substrate, which no device of the cell uses.
.SUBCKT ecrow_guard_ring D G S B VSUB
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
.ENDS

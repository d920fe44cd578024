* ecrow_via_stack_array schematic
* The drain reaches D through six via stacks in series.
.SUBCKT ecrow_via_stack_array D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ENDS

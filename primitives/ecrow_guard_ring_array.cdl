* ecrow_guard_ring_array schematic
* The six rings share one merged nwell, and the FET sits in the first.
.SUBCKT ecrow_guard_ring_array D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
.ENDS

* ecrow_ntap_array schematic
* The six taps tie the body of the one FET.
.SUBCKT ecrow_ntap_array D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
.ENDS

* ecrow_nfet_array schematic
.SUBCKT ecrow_nfet_array D0 G0 S0 D1 G1 S1 D2 G2 S2 D3 G3 S3 D4 G4 S4 D5 G5 S5 B
XM0 D0 G0 S0 B sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM1 D1 G1 S1 B sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM2 D2 G2 S2 B sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM3 D3 G3 S3 B sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM4 D4 G4 S4 B sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM5 D5 G5 S5 B sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ENDS

* ecrow_placement schematic
* Three nfets on the substrate and two pfets, each in the nwell of its own n-tap.
.SUBCKT ecrow_placement D1N G1N S1N D2N G2N S2N D3N G3N S3N D1P G1P S1P D2P G2P S2P VSUB VN1 VN2
XN1 D1N G1N S1N VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN2 D2N G2N S2N VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN3 D3N G3N S3N VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP1 D1P G1P S1P VN1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XP2 D2P G2P S2P VN2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
.ENDS

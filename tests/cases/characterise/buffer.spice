* Two thick-oxide inverters in series, a positive-unate test cell
.subckt ecrow_test_buf A X VGND VPWR
XMN1 N A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 N A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
XMN2 X N VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP2 X N VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
.ends

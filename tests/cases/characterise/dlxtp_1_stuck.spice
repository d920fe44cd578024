* A latch whose Q never leaves VGND, for the searches that find no bracket
.SUBCKT ecrow__dlxtp_1 D GATE Q VGND VPWR
XMN Q VPWR VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
.ENDS

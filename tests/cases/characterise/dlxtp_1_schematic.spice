* ecrow__dlxtp_1 schematic, for development until the extracted netlist exists
.SUBCKT ecrow__dlxtp_1 D GATE Q VGND VPWR
XMN1 GN GATE VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMN2 n1 D VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMN3 M GATE n1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMN4 n2 GN VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMN5 n2 MB M VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMN6 MB M VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN7 Q M VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 GN GATE VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.64 l=0.5
XMP2 p1 D VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.64 l=0.5
XMP3 M GN p1 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.64 l=0.5
XMP4 p2 GATE VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.64 l=0.5
XMP5 p2 MB M VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.64 l=0.5
XMP6 MB M VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=0.5
XMP7 Q M VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=0.5
.ENDS

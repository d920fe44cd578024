* ecrow__dlxtp_1 schematic
.SUBCKT ecrow__dlxtp_1 D GATE Q VGND VPWR
* Clock inverters: GN and GP from GATE
XMN1 GN GATE VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP1 GN GATE VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN8 GP GN VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.53 l=0.5
XMP8 GP GN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
* Input stage, open while GATE is high
XMN2 n1 D VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.53 l=0.5
XMN3 M GP n1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.53 l=0.5
XMP2 p1 D VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMP3 M GN p1 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
* Storage inverter and feedback stage, closed while GATE is low
XMN6 MB M VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.53 l=0.5
XMP6 MB M VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN4 n2 GN M VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.53 l=0.5
XMN5 n2 MB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.53 l=0.5
XMP4 p2 GP M VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMP5 p2 MB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
* Output inverter
XMN7 Q M VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1.07 l=0.5
XMP7 Q M VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.47 l=0.5
.ENDS

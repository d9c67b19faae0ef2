* lvt pfet one 5 nm step below its 0.35 um length bin
.subckt long_gate A B C Y VPWR VGND
XMN1 N1 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 N2 B N1 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 Y C N2 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 Y B VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.345
.ends

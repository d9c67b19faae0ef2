* an lvt nfet in series with a standard one, so that the n row changes flavour between A and B
.subckt vtrow A B Y VPWR VGND
XN0 Y A n1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN1 n1 B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP1 Y B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends

* generator test cell: two-input NAND, Y = !(A & B)
.subckt gnand2 A B Y VPWR VGND
*.PININFO A:I B:I Y:O VPWR:B VGND:B
.param wn = {0.65 * drive} wp = {1.0 * drive}
* n stack, A nearest the output
XN0 Y A N1 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN1 N1 B VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XP1 Y B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
.ends

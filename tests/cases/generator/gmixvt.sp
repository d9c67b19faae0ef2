* generator test cell: three-input NOR with three Vt flavours in the p stack and two in the n row, Y = !(A | B | C)
.subckt gmixvt A B C Y VPWR VGND
*.PININFO A:I B:I C:I Y:O VPWR:B VGND:B
.param wn = {0.42 * drive} wp = {1.26 * drive}
* n row: lvt beside standard
XN0 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
XN1 Y B VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN2 Y C VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
* p stack: lvt, standard and hvt in series
XP0 P1 A VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35
XP1 P2 B P1 VPWR sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XP2 Y C P2 VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
.ends

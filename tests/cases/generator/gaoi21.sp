* generator test cell: AND-OR-invert, Y = !((A1 & A2) | B1)
.subckt gaoi21 A1 A2 B1 Y VPWR VGND
*.PININFO A1:I A2:I B1:I Y:O VPWR:B VGND:B
.param wn = {0.65 * drive} wp = {1.0 * drive}
* n stack A1 over A2, B1 beside it
XN0 Y A1 N1 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN1 N1 A2 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN2 Y B1 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
* p pair A1, A2 in parallel over B1
XP0 P1 A1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XP1 P1 A2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XP2 Y B1 P1 VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
.ends

* Y = A | B, a NOR2 and an inverter
.subckt gdraw08 A B Y VPWR VGND
*.PININFO A:I B:I Y:O VPWR:B VGND:B
.param wn = {0.99 * drive} wp = {0.70 * drive} wno = {0.47 * drive} wpo = {0.46 * drive}
XN0 X B VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN1 X A VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP0 X B P1 VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XP1 P1 A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XNO Y X VGND VGND sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XPO Y X VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpo} l=0.15
.ends

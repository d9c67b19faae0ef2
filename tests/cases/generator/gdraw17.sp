* Y = !(((A & D) | (B & E)) & C)
.subckt gdraw17 A B C D E Y VPWR VGND
*.PININFO A:I B:I C:I D:I E:I Y:O VPWR:B VGND:B
.param wn = {0.89 * drive} wp = {0.73 * drive}
XN0 Y A N2 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN1 N2 D N1 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN2 Y B N3 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN3 N3 E N1 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN4 N1 C VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP0 Y A P1 VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XP1 Y D P1 VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XP2 P1 B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XP3 P1 E VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XP4 Y C VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
.ends

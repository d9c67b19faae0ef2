* generator test cell: static MUX4 of two AOI22 and an OAI22, Y = D[2 * S1 + S0]
.subckt gmux4s D0 D1 D2 D3 S0 S1 Y VPWR VGND
*.PININFO D0:I D1:I D2:I D3:I S0:I S1:I Y:O VPWR:B VGND:B
.param wn = {0.65 * drive} wp = {1.0 * drive} wps = {1.26 * drive} wni = {0.42 * drive} wpi = {0.63 * drive}
* select inverters
XNS0 S0_N S0 VGND VGND sky130_fd_pr__nfet_01v8 w={wni} l=0.15
XPS0 S0_N S0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpi} l=0.15
XNS1 S1_N S1 VGND VGND sky130_fd_pr__nfet_01v8 w={wni} l=0.15
XPS1 S1_N S1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpi} l=0.15
* X0 = !((D0 & S0_N) | (D1 & S0))
XN00 X0 D0 N00 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN01 N00 S0_N VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN02 X0 D1 N01 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN03 N01 S0 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP00 U0 D0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XP01 U0 S0_N VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XP02 X0 D1 U0 VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XP03 X0 S0 U0 VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
* X1 = !((D2 & S0_N) | (D3 & S0))
XN10 X1 D2 N10 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN11 N10 S0_N VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN12 X1 D3 N11 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN13 N11 S0 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP10 U1 D2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XP11 U1 S0_N VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XP12 X1 D3 U1 VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XP13 X1 S0 U1 VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
* Y = !((X0 | S1) & (X1 | S1_N))
XN20 Y X0 N20 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN21 Y S1 N20 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN22 N20 X1 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN23 N20 S1_N VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP20 U20 X0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wps} l=0.15
XP21 Y S1 U20 VPWR sky130_fd_pr__pfet_01v8_hvt w={wps} l=0.15
XP22 U21 X1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wps} l=0.15
XP23 Y S1_N U21 VPWR sky130_fd_pr__pfet_01v8_hvt w={wps} l=0.15
.ends

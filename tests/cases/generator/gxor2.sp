* generator test cell: static CMOS XOR, Y = A ^ B, with both input inverters
.subckt gxor2 A B Y VPWR VGND
*.PININFO A:I B:I Y:O VPWR:B VGND:B
.param wn = {0.65 * drive} wp = {1.0 * drive} wni = {0.42 * drive} wpi = {0.63 * drive}
* input inverters
XNA AN A VGND VGND sky130_fd_pr__nfet_01v8 w={wni} l=0.15
XPA AN A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpi} l=0.15
XNB BN B VGND VGND sky130_fd_pr__nfet_01v8 w={wni} l=0.15
XPB BN B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpi} l=0.15
* pull-down, Y low when A = B
XN0 Y A N1 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN1 N1 B VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN2 Y AN N2 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN3 N2 BN VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
* pull-up, Y high when A differs from B
XP0 P1 A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XP1 P1 B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XP2 Y AN P1 VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XP3 Y BN P1 VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
.ends

* generator test cell: transmission-gate MUX2, Y = S ? A1 : A0
.subckt gmux2 A0 A1 S Y VPWR VGND
*.PININFO A0:I A1:I S:I Y:O VPWR:B VGND:B
.param wn = {0.65 * drive} wp = {1.0 * drive} wns = {0.42 * drive} wps = {0.63 * drive}
* select inverter
XNS SN S VGND VGND sky130_fd_pr__nfet_01v8 w={wns} l=0.15
XPS SN S VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wps} l=0.15
* A0 passes while S = 0
XN0 Y SN A0 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP0 Y S A0 VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
* A1 passes while S = 1
XN1 Y S A1 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP1 Y SN A1 VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
.ends

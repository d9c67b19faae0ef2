* generator test cell: chain of 32 inverters, Y = !A
.subckt ginv64 A Y VPWR VGND
*.PININFO A:I Y:O VPWR:B VGND:B
.param wn = {0.42 * drive} wp = {0.63 * drive}
XN1 N1 A VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP1 N1 A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN2 N2 N1 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP2 N2 N1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN3 N3 N2 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP3 N3 N2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN4 N4 N3 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP4 N4 N3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN5 N5 N4 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP5 N5 N4 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN6 N6 N5 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP6 N6 N5 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN7 N7 N6 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP7 N7 N6 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN8 N8 N7 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP8 N8 N7 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN9 N9 N8 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP9 N9 N8 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN10 N10 N9 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP10 N10 N9 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN11 N11 N10 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP11 N11 N10 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN12 N12 N11 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP12 N12 N11 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN13 N13 N12 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP13 N13 N12 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN14 N14 N13 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP14 N14 N13 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN15 N15 N14 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP15 N15 N14 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN16 N16 N15 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP16 N16 N15 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN17 N17 N16 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP17 N17 N16 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN18 N18 N17 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP18 N18 N17 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN19 N19 N18 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP19 N19 N18 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN20 N20 N19 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP20 N20 N19 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN21 N21 N20 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP21 N21 N20 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN22 N22 N21 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP22 N22 N21 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN23 N23 N22 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP23 N23 N22 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN24 N24 N23 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP24 N24 N23 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN25 N25 N24 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP25 N25 N24 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN26 N26 N25 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP26 N26 N25 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN27 N27 N26 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP27 N27 N26 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN28 N28 N27 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP28 N28 N27 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN29 N29 N28 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP29 N29 N28 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN30 N30 N29 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP30 N30 N29 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN31 N31 N30 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP31 N31 N30 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN32 Y N31 VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP32 Y N31 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
.ends

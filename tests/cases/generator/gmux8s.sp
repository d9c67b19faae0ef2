* generator test cell: static MUX8 as a transmission-gate tree on inverted data, Y = D[4 * S2 + 2 * S1 + S0]
.subckt gmux8s D0 D1 D2 D3 D4 D5 D6 D7 S0 S1 S2 Y VPWR VGND
*.PININFO D0:I D1:I D2:I D3:I D4:I D5:I D6:I D7:I S0:I S1:I S2:I Y:O VPWR:B VGND:B
.param wn = {0.65 * drive} wp = {1.0 * drive} wni = {0.42 * drive} wpi = {0.63 * drive}
* select inverters
XNS0 S0_N S0 VGND VGND sky130_fd_pr__nfet_01v8 w={wni} l=0.15
XPS0 S0_N S0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpi} l=0.15
XNS1 S1_N S1 VGND VGND sky130_fd_pr__nfet_01v8 w={wni} l=0.15
XPS1 S1_N S1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpi} l=0.15
XNS2 S2_N S2 VGND VGND sky130_fd_pr__nfet_01v8 w={wni} l=0.15
XPS2 S2_N S2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpi} l=0.15
* data inverters
XND0 D0_N D0 VGND VGND sky130_fd_pr__nfet_01v8 w={wni} l=0.15
XPD0 D0_N D0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpi} l=0.15
XND1 D1_N D1 VGND VGND sky130_fd_pr__nfet_01v8 w={wni} l=0.15
XPD1 D1_N D1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpi} l=0.15
XND2 D2_N D2 VGND VGND sky130_fd_pr__nfet_01v8 w={wni} l=0.15
XPD2 D2_N D2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpi} l=0.15
XND3 D3_N D3 VGND VGND sky130_fd_pr__nfet_01v8 w={wni} l=0.15
XPD3 D3_N D3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpi} l=0.15
XND4 D4_N D4 VGND VGND sky130_fd_pr__nfet_01v8 w={wni} l=0.15
XPD4 D4_N D4 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpi} l=0.15
XND5 D5_N D5 VGND VGND sky130_fd_pr__nfet_01v8 w={wni} l=0.15
XPD5 D5_N D5 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpi} l=0.15
XND6 D6_N D6 VGND VGND sky130_fd_pr__nfet_01v8 w={wni} l=0.15
XPD6 D6_N D6 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpi} l=0.15
XND7 D7_N D7 VGND VGND sky130_fd_pr__nfet_01v8 w={wni} l=0.15
XPD7 D7_N D7 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpi} l=0.15
* first level on S0
XNT0A T0 S0_N D0_N VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPT0A T0 S0 D0_N VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XNT0B T0 S0 D1_N VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPT0B T0 S0_N D1_N VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XNT1A T1 S0_N D2_N VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPT1A T1 S0 D2_N VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XNT1B T1 S0 D3_N VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPT1B T1 S0_N D3_N VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XNT2A T2 S0_N D4_N VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPT2A T2 S0 D4_N VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XNT2B T2 S0 D5_N VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPT2B T2 S0_N D5_N VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XNT3A T3 S0_N D6_N VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPT3A T3 S0 D6_N VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XNT3B T3 S0 D7_N VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPT3B T3 S0_N D7_N VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
* second level on S1
XNR0A R0 S1_N T0 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPR0A R0 S1 T0 VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XNR0B R0 S1 T1 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPR0B R0 S1_N T1 VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XNR1A R1 S1_N T2 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPR1A R1 S1 T2 VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XNR1B R1 S1 T3 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPR1B R1 S1_N T3 VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
* third level on S2
XNZA Z S2_N R0 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPZA Z S2 R0 VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XNZB Z S2 R1 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPZB Z S2_N R1 VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
* output inverter
XNO Y Z VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPO Y Z VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
.ends

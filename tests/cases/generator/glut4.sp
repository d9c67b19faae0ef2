* generator test cell: predecoded footerless domino LUT4, Y = CLK & M[8 * D + 4 * C + 2 * B + A]
.subckt glut4 CLK A B C D M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15 Y VPWR VGND
*.PININFO CLK:I A:I B:I C:I D:I M0:I M1:I M2:I M3:I M4:I M5:I M6:I M7:I M8:I M9:I M10:I M11:I M12:I M13:I M14:I M15:I Y:O VPWR:B VGND:B
.param wni = {0.42 * drive} wpi = {0.63 * drive} wdn = {0.42 * drive} wdp = {0.84 * drive}
+ wpre = {0.84 * drive} wkeep = {0.42 * drive} wgpre = {0.42 * drive} weval = {0.65 * drive}
+ wno = {0.42 * drive} wpo = {1.26 * drive}
* clock and address inverters
XNCLKI CLK_N CLK VGND VGND sky130_fd_pr__nfet_01v8 w={wni} l=0.15
XPCLKI CLK_N CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w={wpi} l=0.15
XNAI A_N A VGND VGND sky130_fd_pr__nfet_01v8 w={wni} l=0.15
XPAI A_N A VPWR VPWR sky130_fd_pr__pfet_01v8 w={wpi} l=0.15
XNBI B_N B VGND VGND sky130_fd_pr__nfet_01v8 w={wni} l=0.15
XPBI B_N B VPWR VPWR sky130_fd_pr__pfet_01v8 w={wpi} l=0.15
XNCI C_N C VGND VGND sky130_fd_pr__nfet_01v8 w={wni} l=0.15
XPCI C_N C VPWR VPWR sky130_fd_pr__pfet_01v8 w={wpi} l=0.15
XNDI D_N D VGND VGND sky130_fd_pr__nfet_01v8 w={wni} l=0.15
XPDI D_N D VPWR VPWR sky130_fd_pr__pfet_01v8 w={wpi} l=0.15
* predecoder P from A and B, each line a NOR of CLK_N and two literals
XPPU PU CLK_N VPWR VPWR sky130_fd_pr__pfet_01v8 w={wdp} l=0.15
XPPU0 PU0 A PU VPWR sky130_fd_pr__pfet_01v8 w={wdp} l=0.15
XPPU1 PU1 A_N PU VPWR sky130_fd_pr__pfet_01v8 w={wdp} l=0.15
XPP0 P0 B PU0 VPWR sky130_fd_pr__pfet_01v8 w={wdp} l=0.15
XPP1 P1 B PU1 VPWR sky130_fd_pr__pfet_01v8 w={wdp} l=0.15
XPP2 P2 B_N PU0 VPWR sky130_fd_pr__pfet_01v8 w={wdp} l=0.15
XPP3 P3 B_N PU1 VPWR sky130_fd_pr__pfet_01v8 w={wdp} l=0.15
XNP0C P0 CLK_N VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XNP0F P0 A VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XNP0S P0 B VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XNP1C P1 CLK_N VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XNP1F P1 A_N VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XNP1S P1 B VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XNP2C P2 CLK_N VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XNP2F P2 A VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XNP2S P2 B_N VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XNP3C P3 CLK_N VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XNP3F P3 A_N VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XNP3S P3 B_N VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
* predecoder Q from C and D, each line a NOR of CLK_N and two literals
XPQU QU CLK_N VPWR VPWR sky130_fd_pr__pfet_01v8 w={wdp} l=0.15
XPQU0 QU0 C QU VPWR sky130_fd_pr__pfet_01v8 w={wdp} l=0.15
XPQU1 QU1 C_N QU VPWR sky130_fd_pr__pfet_01v8 w={wdp} l=0.15
XPQ0 Q0 D QU0 VPWR sky130_fd_pr__pfet_01v8 w={wdp} l=0.15
XPQ1 Q1 D QU1 VPWR sky130_fd_pr__pfet_01v8 w={wdp} l=0.15
XPQ2 Q2 D_N QU0 VPWR sky130_fd_pr__pfet_01v8 w={wdp} l=0.15
XPQ3 Q3 D_N QU1 VPWR sky130_fd_pr__pfet_01v8 w={wdp} l=0.15
XNQ0C Q0 CLK_N VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XNQ0F Q0 C VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XNQ0S Q0 D VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XNQ1C Q1 CLK_N VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XNQ1F Q1 C_N VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XNQ1S Q1 D VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XNQ2C Q2 CLK_N VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XNQ2F Q2 C VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XNQ2S Q2 D_N VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XNQ3C Q3 CLK_N VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XNQ3F Q3 C_N VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
XNQ3S Q3 D_N VGND VGND sky130_fd_pr__nfet_01v8 w={wdn} l=0.15
* precharge and keeper onto the dynamic node
XMP1 DYN CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpre} l=0.15
XMP2 DYN Y VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wkeep} l=0.15
* legs, configuration input nearest the dynamic node, then P onto the shared node
XLM0 DYN M0 L0 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLP0 L0 P0 G0 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLM1 DYN M1 L1 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLP1 L1 P1 G0 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLM2 DYN M2 L2 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLP2 L2 P2 G0 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLM3 DYN M3 L3 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLP3 L3 P3 G0 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLM4 DYN M4 L4 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLP4 L4 P0 G1 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLM5 DYN M5 L5 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLP5 L5 P1 G1 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLM6 DYN M6 L6 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLP6 L6 P2 G1 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLM7 DYN M7 L7 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLP7 L7 P3 G1 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLM8 DYN M8 L8 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLP8 L8 P0 G2 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLM9 DYN M9 L9 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLP9 L9 P1 G2 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLM10 DYN M10 L10 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLP10 L10 P2 G2 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLM11 DYN M11 L11 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLP11 L11 P3 G2 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLM12 DYN M12 L12 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLP12 L12 P0 G3 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLM13 DYN M13 L13 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLP13 L13 P1 G3 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLM14 DYN M14 L14 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLP14 L14 P2 G3 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLM15 DYN M15 L15 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XLP15 L15 P3 G3 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
* shared nodes, each with its Q foot and its own precharge
XMQ0 G0 Q0 VGND VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMG0 G0 CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wgpre} l=0.15
XMQ1 G1 Q1 VGND VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMG1 G1 CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wgpre} l=0.15
XMQ2 G2 Q2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMG2 G2 CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wgpre} l=0.15
XMQ3 G3 Q3 VGND VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMG3 G3 CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wgpre} l=0.15
* output inverter
XMN3 Y DYN VGND VGND sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMP3 Y DYN VPWR VPWR sky130_fd_pr__pfet_01v8 w={wpo} l=0.15
.ends

* generator test cell: footerless LECTOR domino OR of 8 legs, Y = CLK & ((M0 & D0) | ... | (M7 & D7))
.subckt glector8 CLK M0 M1 M2 M3 M4 M5 M6 M7 D0 D1 D2 D3 D4 D5 D6 D7 Y VPWR VGND
*.PININFO CLK:I M0:I M1:I M2:I M3:I M4:I M5:I M6:I M7:I D0:I D1:I D2:I D3:I D4:I D5:I D6:I D7:I Y:O VPWR:B VGND:B
.param wpre = {0.84 * drive} wkeep = {0.42 * drive} wlctp = {0.84 * drive} wlctn = {1.0 * drive}
+ weval = {0.65 * drive} wno = {0.42 * drive} wpo = {1.26 * drive}
* precharge and keeper onto N1
XMP1 N1 CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpre} l=0.15
XMP2 N1 Y VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wkeep} l=0.15
* leakage control pair, each gated by the other's source; their drains meet at X, which drives the inverter
XMP4 X N2 N1 VPWR sky130_fd_pr__pfet_01v8_lvt w={wlctp} l=0.35
XMN2 X N1 N2 VGND sky130_fd_pr__nfet_01v8_lvt w={wlctn} l=0.15
* legs below N2, static input on top, no clocked foot
XMM0 N2 M0 L0 VGND sky130_fd_pr__nfet_01v8 w={weval} l=0.15
XMD0 L0 D0 VGND VGND sky130_fd_pr__nfet_01v8 w={weval} l=0.15
XMM1 N2 M1 L1 VGND sky130_fd_pr__nfet_01v8 w={weval} l=0.15
XMD1 L1 D1 VGND VGND sky130_fd_pr__nfet_01v8 w={weval} l=0.15
XMM2 N2 M2 L2 VGND sky130_fd_pr__nfet_01v8 w={weval} l=0.15
XMD2 L2 D2 VGND VGND sky130_fd_pr__nfet_01v8 w={weval} l=0.15
XMM3 N2 M3 L3 VGND sky130_fd_pr__nfet_01v8 w={weval} l=0.15
XMD3 L3 D3 VGND VGND sky130_fd_pr__nfet_01v8 w={weval} l=0.15
XMM4 N2 M4 L4 VGND sky130_fd_pr__nfet_01v8 w={weval} l=0.15
XMD4 L4 D4 VGND VGND sky130_fd_pr__nfet_01v8 w={weval} l=0.15
XMM5 N2 M5 L5 VGND sky130_fd_pr__nfet_01v8 w={weval} l=0.15
XMD5 L5 D5 VGND VGND sky130_fd_pr__nfet_01v8 w={weval} l=0.15
XMM6 N2 M6 L6 VGND sky130_fd_pr__nfet_01v8 w={weval} l=0.15
XMD6 L6 D6 VGND VGND sky130_fd_pr__nfet_01v8 w={weval} l=0.15
XMM7 N2 M7 L7 VGND sky130_fd_pr__nfet_01v8 w={weval} l=0.15
XMD7 L7 D7 VGND VGND sky130_fd_pr__nfet_01v8 w={weval} l=0.15
* output inverter
XMN3 Y X VGND VGND sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMP3 Y X VPWR VPWR sky130_fd_pr__pfet_01v8 w={wpo} l=0.15
.ends

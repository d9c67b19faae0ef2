* omber12t domino MUX4, Y = CLK & D[2 * S1 + S0], footerless, dual Vt
.subckt dmux4 CLK D0 D1 D2 D3 S0 S0_N S1 S1_N Y VPWR VGND
*.PININFO CLK:I D0:I D1:I D2:I D3:I S0:I S0_N:I S1:I S1_N:I Y:O VPWR:B VGND:B
.param wpre = {0.84 * drive} wkeep = {0.42 * drive} weval = {0.65 * drive}
+ wno = {0.42 * drive} wpo = {1.26 * drive}
* precharge and keeper
XMP1 DYN CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpre} l=0.15
XMP2 DYN Y VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wkeep} l=0.15
* select tree, static inputs nearest the dynamic node
XMS1N DYN S1_N H0 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMS1 DYN S1 H1 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMS00 H0 S0_N E0 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMS01 H0 S0 E1 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMS02 H1 S0_N E2 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMS03 H1 S0 E3 VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
* data devices, no clocked foot
XMD0 E0 D0 VGND VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD1 E1 D1 VGND VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD2 E2 D2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
XMD3 E3 D3 VGND VGND sky130_fd_pr__nfet_01v8_lvt w={weval} l=0.15
* output inverter
XMN3 Y DYN VGND VGND sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMP3 Y DYN VPWR VPWR sky130_fd_pr__pfet_01v8 w={wpo} l=0.15
.ends

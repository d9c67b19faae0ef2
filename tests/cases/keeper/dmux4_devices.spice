* omber12t__dmux4_1 devices at drive 1 from cells/dmux4.sp, without parasitics
.subckt omber12t__dmux4_1 CLK D0 D1 D2 D3 S0 S0_N S1 S1_N Y VPWR VGND
XMP1 dyn CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP2 dyn Y VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMS1N dyn S1_N h0 VGND sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMS1 dyn S1 h1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMS00 h0 S0_N e0 VGND sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMS01 h0 S0 e1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMS02 h1 S0_N e2 VGND sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMS03 h1 S0 e3 VGND sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMD0 e0 D0 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMD1 e1 D1 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMD2 e2 D2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMD3 e3 D3 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMN3 Y dyn VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 Y dyn VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends

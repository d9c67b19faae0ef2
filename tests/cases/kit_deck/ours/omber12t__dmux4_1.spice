* domino MUX4 ports for the kit deck's netlist reader; only the precharge and the output inverter are drawn
.subckt omber12t__dmux4_1 CLK D0 D1 D2 D3 S0 S0_N S1 S1_N Y VPWR VGND
XMP1 DYN CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN3 Y DYN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 Y DYN VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends

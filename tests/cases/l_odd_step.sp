* L of 0.155 um cannot be centred on a gate column
.subckt inv A Y VPWR VGND
XMN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.155
XMP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

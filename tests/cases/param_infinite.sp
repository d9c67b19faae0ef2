* a parameter that overflows to infinity
.subckt inv A Y VPWR VGND
.param wn = {1e200 * 1e200}
XMN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends

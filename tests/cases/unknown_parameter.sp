* size refers to a parameter that is never set
.subckt inv A Y VPWR VGND
.param wn = {0.65 * drv}
XMN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends

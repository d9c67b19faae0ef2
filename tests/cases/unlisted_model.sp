* kit device that the template does not list
.subckt inv A Y VPWR VGND
XMN0 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XMP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends

* an lvt nfet under an hvt pfet on one gate, both as wide as their rows
.subckt vtcolumn A Y VPWR VGND
XN0 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1.07 l=0.15
XP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.46 l=0.15
.ends

* n width inside parentheses that the test nests
.subckt inv A Y VPWR VGND
XMN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w={@OPEN@0.42@CLOSE@} l=0.15
XMP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends

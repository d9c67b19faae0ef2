* omber12t configuration latch, transparent while GATE = 1
.subckt cfglatch D GATE Q Q_N VPWR VGND
*.PININFO D:I GATE:I Q:O Q_N:O VPWR:B VGND:B
.param wn = {0.42 * drive} wp = {0.63 * drive}
* gate inverter
XNG GN GATE VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPG GN GATE VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
* input transmission gate
XNT D GATE S VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPT D GN S VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
* clocked feedback
XNB1 S SB FN VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XNB2 FN GN VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPB1 S SB FP VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XPB2 FP GATE VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
* forward inverter
XNF SB S VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPF SB S VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
* output inverters
XNQN Q_N S VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPQN Q_N S VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XNQ Q SB VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPQ Q SB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
.ends

* generator test cell: transmission-gate latch with a clocked feedback inverter, transparent while GATE = 1
.subckt gtglatch D GATE Q Q_N VPWR VGND
*.PININFO D:I GATE:I Q:O Q_N:O VPWR:B VGND:B
.param wn = {0.42 * drive} wp = {0.42 * drive} wno = {0.65 * drive} wpo = {1.0 * drive}
* gate inverter
XNG GN GATE VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPG GN GATE VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
* transmission gate D to S
XNT S GATE D VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPT S GN D VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
* forward inverter S to Q_N
XNF Q_N S VGND VGND sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XPF Q_N S VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpo} l=0.15
* clocked feedback Q_N to S
XNB1 S Q_N FB1 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XNB2 FB1 GN VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPB1 S Q_N FB2 VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XPB2 FB2 GATE VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
* output inverter Q_N to Q
XNO Q Q_N VGND VGND sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XPO Q Q_N VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpo} l=0.15
.ends

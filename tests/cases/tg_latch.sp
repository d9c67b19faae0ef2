* transmission-gate latch with a clocked feedback inverter, a router case of ten nets
.subckt tglatch D GATE Q Q_N VPWR VGND
* gate inverter
XNG GN GATE VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG GN GATE VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* transmission gate D to S
XNT S GATE D VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT S GN D VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* forward inverter S to Q_N
XNF Q_N S VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPF Q_N S VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* clocked feedback Q_N to S
XNB1 S Q_N fb1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB2 fb1 GN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPB1 S Q_N fb2 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPB2 fb2 GATE VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter Q_N to Q
XNO Q Q_N VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO Q Q_N VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

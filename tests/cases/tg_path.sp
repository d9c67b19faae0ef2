* transmission gate from A to Y with its select inverter and a pull-up on Y
.subckt tgpath A S EN Y VPWR VGND
XNS SN S VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS SN S VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XPU Y EN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN Y S A VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP Y SN A VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ends

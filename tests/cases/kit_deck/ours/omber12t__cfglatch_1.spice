* latch ports for the kit deck's netlist reader; only the storage loop is drawn
.subckt omber12t__cfglatch_1 D GATE Q Q_N VPWR VGND
XNF Q_N Q VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPF Q_N Q VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XNB Q Q_N VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPB Q Q_N VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ends

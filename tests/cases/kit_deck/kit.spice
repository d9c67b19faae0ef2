* kit-style netlist for the kit deck's netlist reader: the hd port order with body pins
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND A X VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__dlxbp_1 D GATE VGND VNB VPB VPWR Q Q_N
X0 VGND Q Q_N VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR Q Q_N VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__mux4_1 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X
X0 VGND A0 X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A0 X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

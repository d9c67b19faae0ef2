* Stand-in for omber12t__dmux4_1. Its dynamic node charges from VGND to VPWR in a set time
* (charge0 to charge3, by the selected leg) while CLK and the selected D are low, a keeper
* holds it once past half VDD, and a high selected D empties it. Y is low (at low times VDD)
* while the node is past half VDD, and high otherwise. Each step is 10 mV wide, so that
* the operating point converges.
.subckt omber12t__dmux4_1 CLK D0 D1 D2 D3 S0 S0_N S1 S1_N Y VPWR VGND
+ charge0=200p charge1=200p charge2=200p charge3=200p low=0
Bselect sel VGND V = v(S1,VGND) > v(VPWR,VGND) / 2
+ ? (v(S0,VGND) > v(VPWR,VGND) / 2 ? v(D3,VGND) : v(D2,VGND))
+ : (v(S0,VGND) > v(VPWR,VGND) / 2 ? v(D1,VGND) : v(D0,VGND))
Bspan span VGND V = v(S1,VGND) > v(VPWR,VGND) / 2
+ ? (v(S0,VGND) > v(VPWR,VGND) / 2 ? charge3 : charge2)
+ : (v(S0,VGND) > v(VPWR,VGND) / 2 ? charge1 : charge0)
Bfull full VGND V = max(0, min(1, (v(VPWR,VGND) - v(node,VGND)) / 0.01))
Bpast past VGND V = max(0, min(1, (v(node,VGND) - v(VPWR,VGND) / 2) / 0.01 + 0.5))
Bempty empty VGND V = max(0, min(1, v(node,VGND) / 0.01))
Cnode node VGND 1p
Rnode node VGND 1e12
Bnode VGND node I = 1p * v(VPWR,VGND) / v(span,VGND) * v(full,VGND)
+ * (v(sel,VGND) < v(VPWR,VGND) / 2)
+ * ((v(CLK,VGND) < v(VPWR,VGND) / 2) + (v(CLK,VGND) >= v(VPWR,VGND) / 2) * v(past,VGND))
+ - 1p * v(VPWR,VGND) / 10p * v(empty,VGND) * (v(sel,VGND) >= v(VPWR,VGND) / 2)
Bout out VGND V = v(VPWR,VGND) * (1 - (1 - low) * v(past,VGND))
Rout out Y 100
.ends

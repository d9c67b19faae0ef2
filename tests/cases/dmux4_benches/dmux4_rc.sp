* stand-in for omber12t__dmux4_1: the dynamic node charges while CLK and the selected D are
* low and discharges while both are high, each with its own time constant
.subckt omber12t__dmux4_1 CLK D0 D1 D2 D3 S0 S0_N S1 S1_N Y VPWR VGND tau_pre=100p tau_eval=50p high=1 low=0
Bselected selected VGND v = v(S1, VGND) > v(VPWR, VGND) / 2
+ ? (v(S0, VGND) > v(VPWR, VGND) / 2 ? v(D3, VGND) : v(D2, VGND))
+ : (v(S0, VGND) > v(VPWR, VGND) / 2 ? v(D1, VGND) : v(D0, VGND))
Cdyn dyn VGND 1f
Rdyn dyn VPWR 1e12
Bprecharge VPWR dyn i = v(CLK, VGND) < v(VPWR, VGND) / 2 && v(selected, VGND) < v(VPWR, VGND) / 2
+ ? 1f / tau_pre * v(VPWR, dyn) : 0
Bevaluate dyn VGND i = v(CLK, VGND) > v(VPWR, VGND) / 2 && v(selected, VGND) > v(VPWR, VGND) / 2
+ ? 1f / tau_eval * v(dyn, VGND) : 0
* output inverter, switching over about 20 mV around half the supply
Bup up VGND v = 1 / (1 + exp((v(dyn, VGND) - v(VPWR, VGND) / 2) / 5m))
BY Y VGND v = v(VPWR, VGND) * (low + (high - low) * v(up, VGND))
.ends

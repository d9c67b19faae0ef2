* stand-in for omber12t__dmux4_1: once CLK is high the dynamic node sits below VPWR by a
* share set for each select, and Y above VGND by the share rise
.subckt omber12t__dmux4_1 CLK D0 D1 D2 D3 S0 S0_N S1 S1_N Y VPWR VGND droop0=0.01 droop1=0.02 droop2=0.03
+ droop3=0.04 rise=0.001
Bshare share VGND v = v(S1, VGND) > v(VPWR, VGND) / 2
+ ? (v(S0, VGND) > v(VPWR, VGND) / 2 ? droop3 : droop2)
+ : (v(S0, VGND) > v(VPWR, VGND) / 2 ? droop1 : droop0)
Bhigh high VGND v = v(CLK, VGND) > v(VPWR, VGND) / 2
Bdyn dyn VGND v = v(VPWR, VGND) * (1 - v(share, VGND) * v(high, VGND))
BY Y VGND v = v(VPWR, VGND) * rise * v(high, VGND)
.ends

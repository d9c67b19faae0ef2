* stand-in for omber12t__dmux4_1 with S0 and S1 exchanged
.subckt omber12t__dmux4_1 CLK D0 D1 D2 D3 S0 S0_N S1 S1_N Y VPWR VGND
Bselected selected VGND v = v(S0, VGND) > v(VPWR, VGND) / 2
+ ? (v(S1, VGND) > v(VPWR, VGND) / 2 ? v(D3, VGND) : v(D2, VGND))
+ : (v(S1, VGND) > v(VPWR, VGND) / 2 ? v(D1, VGND) : v(D0, VGND))
BY Y VGND v = v(CLK, VGND) > v(VPWR, VGND) / 2 && v(selected, VGND) > v(VPWR, VGND) / 2 ? v(VPWR, VGND) : 0
.ends

* stand-in for omber12t__dmux4_1: Y = CLK & D[2 * S1 + S0] at ideal levels
.subckt omber12t__dmux4_1 CLK D0 D1 D2 D3 S0 S0_N S1 S1_N Y VPWR VGND high=1 low=0
Bselected selected VGND v = v(S1, VGND) > v(VPWR, VGND) / 2
+ ? (v(S0, VGND) > v(VPWR, VGND) / 2 ? v(D3, VGND) : v(D2, VGND))
+ : (v(S0, VGND) > v(VPWR, VGND) / 2 ? v(D1, VGND) : v(D0, VGND))
BY Y VGND v = v(CLK, VGND) > v(VPWR, VGND) / 2 && v(selected, VGND) > v(VPWR, VGND) / 2
+ ? high * v(VPWR, VGND) : low * v(VPWR, VGND)
.ends

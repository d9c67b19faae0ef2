* stand-in for omber12t__dmux4_1 whose Y never rises
.subckt omber12t__dmux4_1 CLK D0 D1 D2 D3 S0 S0_N S1 S1_N Y VPWR VGND
BY Y VGND v = 0
.ends

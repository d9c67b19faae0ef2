* a cell file without omber12t__cfglatch_1
.subckt omber12t__inv_1 A Y VPWR VGND
BY Y VGND v = v(A, VGND) > v(VPWR, VGND) / 2 ? 0 : v(VPWR, VGND)
.ends

* stand-in for omber12t__cfglatch_1 that follows D whatever GATE does
.subckt omber12t__cfglatch_1 D GATE Q Q_N VPWR VGND
Bq Q VGND v = v(D, VGND) > v(VPWR, VGND) / 2 ? v(VPWR, VGND) : 0
Bq_n Q_N VGND v = v(D, VGND) > v(VPWR, VGND) / 2 ? 0 : v(VPWR, VGND)
.ends

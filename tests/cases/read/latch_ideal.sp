* stand-in for omber12t__cfglatch_1: a sampling switch, a hold capacitor and ideal outputs
.subckt omber12t__cfglatch_1 D GATE Q Q_N VPWR VGND high=1 low=0
Ssample D stored GATE VGND sample
Chold stored VGND 20f
Bq Q VGND v = v(stored, VGND) > v(VPWR, VGND) / 2 ? high * v(VPWR, VGND) : low * v(VPWR, VGND)
Bq_n Q_N VGND v = v(stored, VGND) > v(VPWR, VGND) / 2 ? low * v(VPWR, VGND) : high * v(VPWR, VGND)
.model sample sw vt=0.8 vh=0.05 ron=100 roff=1e15
.ends

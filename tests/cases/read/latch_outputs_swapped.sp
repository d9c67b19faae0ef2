* stand-in for omber12t__cfglatch_1 with Q and Q_N exchanged
.subckt omber12t__cfglatch_1 D GATE Q Q_N VPWR VGND
Ssample D stored GATE VGND sample
Chold stored VGND 20f
Bq Q_N VGND v = v(stored, VGND) > v(VPWR, VGND) / 2 ? v(VPWR, VGND) : 0
Bq_n Q VGND v = v(stored, VGND) > v(VPWR, VGND) / 2 ? 0 : v(VPWR, VGND)
.model sample sw vt=0.8 vh=0.05 ron=100 roff=1e15
.ends

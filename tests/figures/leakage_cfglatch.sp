* omber12t__cfglatch_1 leakage in every state of D, GATE and the stored value
.include models_tt.spice
.include point.spice
* ngspice's default gmin of 1e-12 S leaks as much as an off device does
.option noinit klu method=gear reltol=1e-4 gmin=1e-15

* two latches on their own supplies and input sources, one holding 1 and one
* holding 0 while GATE is low
vd1 d1 0 0
vgate1 gate1 0 0
vpwr1 vpwr1 0 {vdd}
xone d1 gate1 q1 qn1 vpwr1 0 omber12t__cfglatch_1
vd0 d0 0 0
vgate0 gate0 0 0
vpwr0 vpwr0 0 {vdd}
xzero d0 gate0 q0 qn0 vpwr0 0 omber12t__cfglatch_1

* The storage node s and its complement sb are named by the extraction. The held
* value is read back from Q and Q_N below, so a nodeset that missed shows there.
.nodeset v(xone.s)={vdd} v(xone.sb)=0 v(xzero.s)=0 v(xzero.sb)={vdd}

.control
set num_threads=1
foreach gate_level 0 1
  foreach d_level 0 1
    let vgate_level = $gate_level * vdd
    let vd_level = $d_level * vdd
    alter vgate1 dc=$&vgate_level
    alter vd1 dc=$&vd_level
    alter vgate0 dc=$&vgate_level
    alter vd0 dc=$&vd_level
    op
    let inputs1 = -v(d1) * i(vd1) - v(gate1) * i(vgate1)
    let inputs0 = -v(d0) * i(vd0) - v(gate0) * i(vgate0)
    echo "figures: leakage D=$&v(d1) GATE=$&v(gate1) Q=$&v(q1) Q_N=$&v(qn1) ipwr=$&i(vpwr1) pinputs=$&inputs1"
    echo "figures: leakage D=$&v(d0) GATE=$&v(gate0) Q=$&v(q0) Q_N=$&v(qn0) ipwr=$&i(vpwr0) pinputs=$&inputs0"
    destroy all
  end
end
echo "figures: end"
.endc
.end

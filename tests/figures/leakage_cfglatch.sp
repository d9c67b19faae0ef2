* omber12t__cfglatch_1 leakage in every state of D, GATE and the stored value
.include models_tt.spice
.include point.spice
.option noinit klu method=gear reltol=1e-4

* two latches on their own supplies, one holding 1 and one holding 0 while GATE is low
vd d 0 0
vgate gate 0 0
vpwr1 vpwr1 0 {vdd}
xone d gate q1 qn1 vpwr1 0 omber12t__cfglatch_1
vpwr0 vpwr0 0 {vdd}
xzero d gate q0 qn0 vpwr0 0 omber12t__cfglatch_1

* The storage node s and its complement sb are named by the extraction. The held
* value is read back from Q and Q_N below, so a nodeset that missed shows there.
.nodeset v(xone.s)={vdd} v(xone.sb)=0 v(xzero.s)=0 v(xzero.sb)={vdd}

.control
set num_threads=1
foreach gate_level 0 1
  foreach d_level 0 1
    let vgate_level = $gate_level * vdd
    let vd_level = $d_level * vdd
    alter vgate dc=$&vgate_level
    alter vd dc=$&vd_level
    op
    echo "figures: leakage D=$&v(d) GATE=$&v(gate) Q=$&v(q1) Q_N=$&v(qn1) ipwr=$&i(vpwr1)"
    echo "figures: leakage D=$&v(d) GATE=$&v(gate) Q=$&v(q0) Q_N=$&v(qn0) ipwr=$&i(vpwr0)"
    destroy all
  end
end
echo "figures: end"
.endc
.end

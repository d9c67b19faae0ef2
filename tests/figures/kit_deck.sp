* omber12t__inv_1 and omber12t__cfglatch_1 against sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__dlxbp_1 in one deck
.include models_tt.spice
.include cells.spice
.option noinit klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1 abstol=1e-12

* 0.1 ns from 20% to 80% is a straight 0 to 100% ramp of 0.1 ns / 0.6
.param vdd=1.8
.param ramp={0.1n / 0.6}

vpwr vpwr 0 {vdd}

* A rises at 1 ns and falls at 3 ns
va a 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0)

* transparent D edges at 1 and 3 ns, GATE closes at 5 ns, D rises at 7 ns,
* GATE opens onto a 1 at 9 ns, closes at 11 ns, D falls at 13 ns, GATE opens onto a 0 at 15 ns
vd d 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0
+ 7n 0 {7n + ramp} {vdd} 13n {vdd} {13n + ramp} 0)
vgate gate 0 pwl(0 {vdd} 5n {vdd} {5n + ramp} 0 9n 0 {9n + ramp} {vdd}
+ 11n {vdd} {11n + ramp} 0 15n 0 {15n + ramp} {vdd})

* Each netlist at 2 fF and 10 fF. The wrappers in cells.spice tie the kit's VPB to VPWR
* and VNB to VGND. Both latch outputs carry the load, as in our Liberty.
xinv_ext2 a y_ext2 vpwr 0 inv_extracted
xinv_ext10 a y_ext10 vpwr 0 inv_extracted
xinv_sch2 a y_sch2 vpwr 0 inv_schematic
xinv_sch10 a y_sch10 vpwr 0 inv_schematic
xinv_kit2 a y_kit2 vpwr 0 inv_kit
xinv_kit10 a y_kit10 vpwr 0 inv_kit
cy_ext2 y_ext2 0 2f
cy_ext10 y_ext10 0 10f
cy_sch2 y_sch2 0 2f
cy_sch10 y_sch10 0 10f
cy_kit2 y_kit2 0 2f
cy_kit10 y_kit10 0 10f

xlatch_ext2 d gate q_ext2 qn_ext2 vpwr 0 latch_extracted
xlatch_ext10 d gate q_ext10 qn_ext10 vpwr 0 latch_extracted
xlatch_sch2 d gate q_sch2 qn_sch2 vpwr 0 latch_schematic
xlatch_sch10 d gate q_sch10 qn_sch10 vpwr 0 latch_schematic
xlatch_kit2 d gate q_kit2 qn_kit2 vpwr 0 latch_kit
xlatch_kit10 d gate q_kit10 qn_kit10 vpwr 0 latch_kit
cq_ext2 q_ext2 0 2f
cq_ext10 q_ext10 0 10f
cq_sch2 q_sch2 0 2f
cq_sch10 q_sch10 0 10f
cq_kit2 q_kit2 0 2f
cq_kit10 q_kit10 0 10f
cqn_ext2 qn_ext2 0 2f
cqn_ext10 qn_ext10 0 10f
cqn_sch2 qn_sch2 0 2f
cqn_sch10 qn_sch10 0 10f
cqn_kit2 qn_kit2 0 2f
cqn_kit10 qn_kit10 0 10f

* the inverters' nfet alone at VDS = VDD, for the hand estimate of the fall delay
vdrive_high drive_high_d 0 {vdd}
vdrive_low drive_low_d 0 {vdd}
vdrive_gate_high drive_high_g 0 {vdd}
vdrive_gate_low drive_low_g 0 1.0
xdrive_high drive_high_d drive_high_g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xdrive_low drive_low_d drive_low_g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

.control
set num_threads=1
op
let drive_high = -i(vdrive_high)
let drive_low = -i(vdrive_low)
echo "kit_deck: drive vgs=1.8 current=$&drive_high"
echo "kit_deck: drive vgs=1.0 current=$&drive_low"
tran 1p 17n 0 5p

* A failed meas leaves 'result' undefined, so its line prints no value.
foreach tag ext2 ext10 sch2 sch10 kit2 kit10
  * output levels before each edge and at the end
  foreach at 0.9e-9 2.9e-9 4.9e-9 6.9e-9 8.9e-9 10.9e-9 12.9e-9 14.9e-9 17e-9
    meas tran result_y find v(y_$tag) at=$at
    meas tran result_q find v(q_$tag) at=$at
    meas tran result_qn find v(qn_$tag) at=$at
    echo "kit_deck: level tag=$tag at=$at y=$&result_y q=$&result_q qn=$&result_qn"
    unlet result_y
    unlet result_q
    unlet result_qn
  end

  * inverter
  meas tran result trig v(a) val=0.9 td=1n rise=1 targ v(y_$tag) val=0.9 td=1n fall=1
  echo "kit_deck: figure tag=$tag name=inv_fall_delay value=$&result"
  unlet result
  meas tran result trig v(y_$tag) val=1.44 td=1n fall=1 targ v(y_$tag) val=0.36 td=1n fall=1
  echo "kit_deck: figure tag=$tag name=inv_fall_transition value=$&result"
  unlet result
  meas tran result trig v(a) val=0.9 td=3n fall=1 targ v(y_$tag) val=0.9 td=3n rise=1
  echo "kit_deck: figure tag=$tag name=inv_rise_delay value=$&result"
  unlet result
  meas tran result trig v(y_$tag) val=0.36 td=3n rise=1 targ v(y_$tag) val=1.44 td=3n rise=1
  echo "kit_deck: figure tag=$tag name=inv_rise_transition value=$&result"
  unlet result

  * latch, D while transparent
  meas tran result trig v(d) val=0.9 td=1n rise=1 targ v(q_$tag) val=0.9 td=1n rise=1
  echo "kit_deck: figure tag=$tag name=d_q_rise_delay value=$&result"
  unlet result
  meas tran result trig v(d) val=0.9 td=3n fall=1 targ v(q_$tag) val=0.9 td=3n fall=1
  echo "kit_deck: figure tag=$tag name=d_q_fall_delay value=$&result"
  unlet result
  meas tran result trig v(d) val=0.9 td=3n fall=1 targ v(qn_$tag) val=0.9 td=3n rise=1
  echo "kit_deck: figure tag=$tag name=d_qn_rise_delay value=$&result"
  unlet result
  meas tran result trig v(d) val=0.9 td=1n rise=1 targ v(qn_$tag) val=0.9 td=1n fall=1
  echo "kit_deck: figure tag=$tag name=d_qn_fall_delay value=$&result"
  unlet result

  * latch, GATE opening
  meas tran result trig v(gate) val=0.9 td=9n rise=1 targ v(q_$tag) val=0.9 td=9n rise=1
  echo "kit_deck: figure tag=$tag name=gate_q_rise_delay value=$&result"
  unlet result
  meas tran result trig v(gate) val=0.9 td=15n rise=1 targ v(q_$tag) val=0.9 td=15n fall=1
  echo "kit_deck: figure tag=$tag name=gate_q_fall_delay value=$&result"
  unlet result
  meas tran result trig v(gate) val=0.9 td=15n rise=1 targ v(qn_$tag) val=0.9 td=15n rise=1
  echo "kit_deck: figure tag=$tag name=gate_qn_rise_delay value=$&result"
  unlet result
  meas tran result trig v(gate) val=0.9 td=9n rise=1 targ v(qn_$tag) val=0.9 td=9n fall=1
  echo "kit_deck: figure tag=$tag name=gate_qn_fall_delay value=$&result"
  unlet result
  meas tran result trig v(q_$tag) val=0.36 td=9n rise=1 targ v(q_$tag) val=1.44 td=9n rise=1
  echo "kit_deck: figure tag=$tag name=gate_q_rise_transition value=$&result"
  unlet result
  meas tran result trig v(q_$tag) val=1.44 td=15n fall=1 targ v(q_$tag) val=0.36 td=15n fall=1
  echo "kit_deck: figure tag=$tag name=gate_q_fall_transition value=$&result"
  unlet result
end
echo "kit_deck: end"
.endc
.end

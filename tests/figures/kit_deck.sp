* omber12t__inv_1, omber12t__cfglatch_1 and omber12t__dmux4_1 against sky130_fd_sc_hd__inv_1, dlxbp_1 and mux4_1 in one deck
.include models_tt.spice
.include cells.spice
.option noinit klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1 abstol=1e-12

* 0.1 ns from 20% to 80% is a straight 0 to 100% ramp of 0.1 ns / 0.6
.param vdd=1.8
.param ramp={0.1n / 0.6}

vhigh high 0 {vdd}

* A rises at 1 ns and falls at 3 ns
va a 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0)

* transparent D edges at 1 and 3 ns, GATE closes at 5 ns, D rises at 7 ns,
* GATE opens onto a 1 at 9 ns, closes at 11 ns, D falls at 13 ns, GATE opens onto a 0 at 15 ns
vd d 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0
+ 7n 0 {7n + ramp} {vdd} 13n {vdd} {13n + ramp} 0)
vgate gate 0 pwl(0 {vdd} 5n {vdd} {5n + ramp} 0 9n 0 {9n + ramp} {vdd}
+ 11n {vdd} {11n + ramp} 0 15n 0 {15n + ramp} {vdd})

* dmux4 with S1 S0 = 00, so D0 is selected. CLK rises with D0 at 1 ns and falls with it at 3 ns,
* rises alone at 5 ns, D0 rises at 7 ns and falls with CLK at 9 ns, the unselected D1 rises
* with CLK at 11 ns and falls with it at 13 ns, and CLK rises with D0 at 15 ns.
vclk clk 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0 5n 0 {5n + ramp} {vdd}
+ 9n {vdd} {9n + ramp} 0 11n 0 {11n + ramp} {vdd} 13n {vdd} {13n + ramp} 0 15n 0 {15n + ramp} {vdd})
vd0 d0 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0 7n 0 {7n + ramp} {vdd}
+ 9n {vdd} {9n + ramp} 0 15n 0 {15n + ramp} {vdd})
vd1 d1 0 pwl(0 0 11n 0 {11n + ramp} {vdd} 13n {vdd} {13n + ramp} 0)

* mux4_1 with S1 = 0 and A1 high. A0 rises at 1 ns and falls at 3 ns, S0 rises at 5 ns onto A1
* and falls at 7 ns, the unselected A1 falls at 9 ns, A0 rises at 11 ns, S0 rises at 13 ns
* onto A1 low and falls at 15 ns back to A0.
va0 a0 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0 11n 0 {11n + ramp} {vdd})
va1 a1 0 pwl(0 {vdd} 9n {vdd} {9n + ramp} 0)
vsel0 sel0 0 pwl(0 0 5n 0 {5n + ramp} {vdd} 7n {vdd} {7n + ramp} 0
+ 13n 0 {13n + ramp} {vdd} 15n {vdd} {15n + ramp} 0)

* The inverter and the latch at 2 fF and 10 fF, the MUX4 cells at 2 fF, 5 fF and 10 fF. Each
* instance has a supply of its own, and a 0 V source on each input whose charge is measured.
* The wrappers in cells.spice tie the kit's VPB to VPWR and VNB to VGND. Both latch outputs
* carry the load, as in our Liberty.
vpwr_inv_ext2 vpwr_inv_ext2 0 {vdd}
vpwr_inv_ext10 vpwr_inv_ext10 0 {vdd}
vpwr_inv_sch2 vpwr_inv_sch2 0 {vdd}
vpwr_inv_sch10 vpwr_inv_sch10 0 {vdd}
vpwr_inv_kit2 vpwr_inv_kit2 0 {vdd}
vpwr_inv_kit10 vpwr_inv_kit10 0 {vdd}
vin_inv_a_ext2 a a_ext2 0
vin_inv_a_ext10 a a_ext10 0
vin_inv_a_sch2 a a_sch2 0
vin_inv_a_sch10 a a_sch10 0
vin_inv_a_kit2 a a_kit2 0
vin_inv_a_kit10 a a_kit10 0
xinv_ext2 a_ext2 y_ext2 vpwr_inv_ext2 0 inv_extracted
xinv_ext10 a_ext10 y_ext10 vpwr_inv_ext10 0 inv_extracted
xinv_sch2 a_sch2 y_sch2 vpwr_inv_sch2 0 inv_schematic
xinv_sch10 a_sch10 y_sch10 vpwr_inv_sch10 0 inv_schematic
xinv_kit2 a_kit2 y_kit2 vpwr_inv_kit2 0 inv_kit
xinv_kit10 a_kit10 y_kit10 vpwr_inv_kit10 0 inv_kit
cy_ext2 y_ext2 0 2f
cy_ext10 y_ext10 0 10f
cy_sch2 y_sch2 0 2f
cy_sch10 y_sch10 0 10f
cy_kit2 y_kit2 0 2f
cy_kit10 y_kit10 0 10f

vpwr_latch_ext2 vpwr_latch_ext2 0 {vdd}
vpwr_latch_ext10 vpwr_latch_ext10 0 {vdd}
vpwr_latch_sch2 vpwr_latch_sch2 0 {vdd}
vpwr_latch_sch10 vpwr_latch_sch10 0 {vdd}
vpwr_latch_kit2 vpwr_latch_kit2 0 {vdd}
vpwr_latch_kit10 vpwr_latch_kit10 0 {vdd}
vin_latch_d_ext2 d d_ext2 0
vin_latch_d_ext10 d d_ext10 0
vin_latch_d_sch2 d d_sch2 0
vin_latch_d_sch10 d d_sch10 0
vin_latch_d_kit2 d d_kit2 0
vin_latch_d_kit10 d d_kit10 0
vin_latch_gate_ext2 gate gate_ext2 0
vin_latch_gate_ext10 gate gate_ext10 0
vin_latch_gate_sch2 gate gate_sch2 0
vin_latch_gate_sch10 gate gate_sch10 0
vin_latch_gate_kit2 gate gate_kit2 0
vin_latch_gate_kit10 gate gate_kit10 0
xlatch_ext2 d_ext2 gate_ext2 q_ext2 qn_ext2 vpwr_latch_ext2 0 latch_extracted
xlatch_ext10 d_ext10 gate_ext10 q_ext10 qn_ext10 vpwr_latch_ext10 0 latch_extracted
xlatch_sch2 d_sch2 gate_sch2 q_sch2 qn_sch2 vpwr_latch_sch2 0 latch_schematic
xlatch_sch10 d_sch10 gate_sch10 q_sch10 qn_sch10 vpwr_latch_sch10 0 latch_schematic
xlatch_kit2 d_kit2 gate_kit2 q_kit2 qn_kit2 vpwr_latch_kit2 0 latch_kit
xlatch_kit10 d_kit10 gate_kit10 q_kit10 qn_kit10 vpwr_latch_kit10 0 latch_kit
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

* our pins CLK D0 D1 D2 D3 S0 S0_N S1 S1_N Y, the kit's A0 A1 A2 A3 S0 S1 X
vpwr_mux_ext2 vpwr_mux_ext2 0 {vdd}
vpwr_mux_ext5 vpwr_mux_ext5 0 {vdd}
vpwr_mux_ext10 vpwr_mux_ext10 0 {vdd}
vpwr_mux_sch2 vpwr_mux_sch2 0 {vdd}
vpwr_mux_sch5 vpwr_mux_sch5 0 {vdd}
vpwr_mux_sch10 vpwr_mux_sch10 0 {vdd}
vpwr_mux_kit2 vpwr_mux_kit2 0 {vdd}
vpwr_mux_kit5 vpwr_mux_kit5 0 {vdd}
vpwr_mux_kit10 vpwr_mux_kit10 0 {vdd}
vin_mux_clk_ext2 clk clk_ext2 0
vin_mux_clk_ext5 clk clk_ext5 0
vin_mux_clk_ext10 clk clk_ext10 0
vin_mux_clk_sch2 clk clk_sch2 0
vin_mux_clk_sch5 clk clk_sch5 0
vin_mux_clk_sch10 clk clk_sch10 0
vin_mux_d0_ext2 d0 d0_ext2 0
vin_mux_d0_ext5 d0 d0_ext5 0
vin_mux_d0_ext10 d0 d0_ext10 0
vin_mux_d0_sch2 d0 d0_sch2 0
vin_mux_d0_sch5 d0 d0_sch5 0
vin_mux_d0_sch10 d0 d0_sch10 0
vin_mux_a0_kit2 a0 a0_kit2 0
vin_mux_a0_kit5 a0 a0_kit5 0
vin_mux_a0_kit10 a0 a0_kit10 0
vin_mux_s0_kit2 sel0 sel0_kit2 0
vin_mux_s0_kit5 sel0 sel0_kit5 0
vin_mux_s0_kit10 sel0 sel0_kit10 0
xmux_ext2 clk_ext2 d0_ext2 d1 0 0 0 high 0 high m_ext2 vpwr_mux_ext2 0 mux_extracted
xmux_ext5 clk_ext5 d0_ext5 d1 0 0 0 high 0 high m_ext5 vpwr_mux_ext5 0 mux_extracted
xmux_ext10 clk_ext10 d0_ext10 d1 0 0 0 high 0 high m_ext10 vpwr_mux_ext10 0 mux_extracted
xmux_sch2 clk_sch2 d0_sch2 d1 0 0 0 high 0 high m_sch2 vpwr_mux_sch2 0 mux_schematic
xmux_sch5 clk_sch5 d0_sch5 d1 0 0 0 high 0 high m_sch5 vpwr_mux_sch5 0 mux_schematic
xmux_sch10 clk_sch10 d0_sch10 d1 0 0 0 high 0 high m_sch10 vpwr_mux_sch10 0 mux_schematic
xmux_kit2 a0_kit2 a1 0 0 sel0_kit2 0 m_kit2 vpwr_mux_kit2 0 mux_kit
xmux_kit5 a0_kit5 a1 0 0 sel0_kit5 0 m_kit5 vpwr_mux_kit5 0 mux_kit
xmux_kit10 a0_kit10 a1 0 0 sel0_kit10 0 m_kit10 vpwr_mux_kit10 0 mux_kit
cm_ext2 m_ext2 0 2f
cm_ext5 m_ext5 0 5f
cm_ext10 m_ext10 0 10f
cm_sch2 m_sch2 0 2f
cm_sch5 m_sch5 0 5f
cm_sch10 m_sch10 0 10f
cm_kit2 m_kit2 0 2f
cm_kit5 m_kit5 0 5f
cm_kit10 m_kit10 0 10f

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
    echo "kit_deck: level cell=inv tag=$tag at=$at y=$&result_y"
    echo "kit_deck: level cell=latch tag=$tag at=$at q=$&result_q qn=$&result_qn"
    unlet result_y
    unlet result_q
    unlet result_qn
  end

  * supply charge in the 2 ns after each edge, as the integral of the source's current
  foreach from 1e-9 3e-9 5e-9 7e-9 9e-9 11e-9 13e-9 15e-9
    let to = $from + 2e-9
    meas tran result_inv integ i(vpwr_inv_$tag) from=$from to=$&to
    meas tran result_latch integ i(vpwr_latch_$tag) from=$from to=$&to
    echo "kit_deck: charge cell=inv tag=$tag from=$from value=$&result_inv"
    echo "kit_deck: charge cell=latch tag=$tag from=$from value=$&result_latch"
    unlet result_inv
    unlet result_latch
  end

  * charge into each input on a rising edge of its own
  meas tran result integ i(vin_inv_a_$tag) from=1e-9 to=3e-9
  echo "kit_deck: pin cell=inv tag=$tag name=A value=$&result"
  unlet result
  meas tran result integ i(vin_latch_d_$tag) from=1e-9 to=3e-9
  echo "kit_deck: pin cell=latch tag=$tag name=D value=$&result"
  unlet result
  meas tran result integ i(vin_latch_gate_$tag) from=9e-9 to=11e-9
  echo "kit_deck: pin cell=latch tag=$tag name=GATE value=$&result"
  unlet result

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

* MUX4 levels and charge, ours and the kit's
foreach tag ext2 ext5 ext10 sch2 sch5 sch10 kit2 kit5 kit10
  foreach at 0.9e-9 2.9e-9 4.9e-9 6.9e-9 8.9e-9 10.9e-9 12.9e-9 14.9e-9 17e-9
    meas tran result find v(m_$tag) at=$at
    echo "kit_deck: level cell=mux tag=$tag at=$at y=$&result"
    unlet result
  end
  foreach from 1e-9 3e-9 5e-9 7e-9 9e-9 11e-9 13e-9 15e-9
    let to = $from + 2e-9
    meas tran result integ i(vpwr_mux_$tag) from=$from to=$&to
    echo "kit_deck: charge cell=mux tag=$tag from=$from value=$&result"
    unlet result
  end
end

* dmux4: charge into CLK and D0, each rising alone, then evaluation with D0 rising together
* with CLK, precharge with D0 falling together with CLK, and D0 rising while CLK is high
foreach tag ext2 ext5 ext10 sch2 sch5 sch10
  meas tran result integ i(vin_mux_clk_$tag) from=5e-9 to=7e-9
  echo "kit_deck: pin cell=mux tag=$tag name=CLK value=$&result"
  unlet result
  meas tran result integ i(vin_mux_d0_$tag) from=7e-9 to=9e-9
  echo "kit_deck: pin cell=mux tag=$tag name=D0 value=$&result"
  unlet result
  meas tran result trig v(clk) val=0.9 td=1n rise=1 targ v(m_$tag) val=0.9 td=1n rise=1
  echo "kit_deck: figure tag=$tag name=clk_y_rise_delay value=$&result"
  unlet result
  meas tran result trig v(clk) val=0.9 td=3n fall=1 targ v(m_$tag) val=0.9 td=3n fall=1
  echo "kit_deck: figure tag=$tag name=clk_y_fall_delay value=$&result"
  unlet result
  meas tran result trig v(d0) val=0.9 td=7n rise=1 targ v(m_$tag) val=0.9 td=7n rise=1
  echo "kit_deck: figure tag=$tag name=d0_y_rise_delay value=$&result"
  unlet result
end

* mux4_1: charge into A0 and S0, each rising alone, then A0 with S0 low, and S0 both ways
* for each edge of X
foreach tag kit2 kit5 kit10
  meas tran result integ i(vin_mux_a0_$tag) from=1e-9 to=3e-9
  echo "kit_deck: pin cell=mux tag=$tag name=A0 value=$&result"
  unlet result
  meas tran result integ i(vin_mux_s0_$tag) from=5e-9 to=7e-9
  echo "kit_deck: pin cell=mux tag=$tag name=S0 value=$&result"
  unlet result
  meas tran result trig v(a0) val=0.9 td=1n rise=1 targ v(m_$tag) val=0.9 td=1n rise=1
  echo "kit_deck: figure tag=$tag name=a0_x_rise_delay value=$&result"
  unlet result
  meas tran result trig v(a0) val=0.9 td=3n fall=1 targ v(m_$tag) val=0.9 td=3n fall=1
  echo "kit_deck: figure tag=$tag name=a0_x_fall_delay value=$&result"
  unlet result
  meas tran result trig v(sel0) val=0.9 td=5n rise=1 targ v(m_$tag) val=0.9 td=5n rise=1
  echo "kit_deck: figure tag=$tag name=s0_rise_x_rise_delay value=$&result"
  unlet result
  meas tran result trig v(sel0) val=0.9 td=7n fall=1 targ v(m_$tag) val=0.9 td=7n fall=1
  echo "kit_deck: figure tag=$tag name=s0_fall_x_fall_delay value=$&result"
  unlet result
  meas tran result trig v(sel0) val=0.9 td=13n rise=1 targ v(m_$tag) val=0.9 td=13n fall=1
  echo "kit_deck: figure tag=$tag name=s0_rise_x_fall_delay value=$&result"
  unlet result
  meas tran result trig v(sel0) val=0.9 td=15n fall=1 targ v(m_$tag) val=0.9 td=15n rise=1
  echo "kit_deck: figure tag=$tag name=s0_fall_x_rise_delay value=$&result"
  unlet result
end
echo "kit_deck: end"
.endc
.end

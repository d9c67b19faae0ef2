* four omber12t__dmux4_1 in a chain: precharge arrivals and the least CLK low phase
.include models_tt.spice
.include point.spice
.option noinit klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1

* Stage k's D0 is stage k-1's Y on select 0, as in tests/cases/chain/dmux4_chain.v. The first
* D0 rises in the evaluation and falls with CLK, as a domino output does. CLK rises at t_rise,
* falls at t_fall and rises again a low phase later, all at 50%. The control section sets CLK.
vpwr vpwr 0 {vdd}
vlow low 0 0
vclk clk 0 pwl(0 0 1 0)
vd0 d0 0 pwl(0 0 {t_data - ramp / 2} 0 {t_data + ramp / 2} {vdd} {t_fall - ramp / 2} {vdd}
+ {t_fall + ramp / 2} 0)
xstage1 clk d0 low low low low vpwr low vpwr y1 vpwr 0 omber12t__dmux4_1
xstage2 clk y1 low low low low vpwr low vpwr y2 vpwr 0 omber12t__dmux4_1
xstage3 clk y2 low low low low vpwr low vpwr y3 vpwr 0 omber12t__dmux4_1
xstage4 clk y3 low low low low vpwr low vpwr y4 vpwr 0 omber12t__dmux4_1
cwire1 y1 0 {wire}
cwire2 y2 0 {wire}
cwire3 y3 0 {wire}
cload y4 0 {last_load}

.control
set num_threads=1

* scalars made before the first analysis live in the const plot and survive each destroy
let half = vdd / 2
let rail = 0.1 * vdd
let c1 = t_rise - ramp / 2
let c2 = t_rise + ramp / 2
let c3 = t_fall - ramp / 2
let c4 = t_fall + ramp / 2
let short = 0
let long = long_low
let tested = 0
let t_next = 0
let t_stop = 0
let c5 = 0
let c6 = 0
let peak = 0
let right = 0
let long_right = 0
let short_right = 0
let run = 0
let arrival = 0
let y_high = 0

* Run 0 has the long low phase and gives the arrivals, run 1 the shortest, and every later
* run halves the bracket. A run is right when the last Y stays within 10% of VDD of VGND from
* the 50% point of the next CLK rise until the end of that evaluation.
while run lt steps + 2
  if run eq 0
    let tested = long
  end
  if run eq 1
    let tested = short
  end
  if run gt 1
    let tested = (short + long) / 2
  end
  let t_next = t_fall + tested
  let t_stop = t_next + t_high
  let c5 = t_next - ramp / 2
  let c6 = t_next + ramp / 2
  if tested gt ramp
    alter @vclk[pwl] = [ 0 0 $&c1 0 $&c2 $&vdd $&c3 $&vdd $&c4 0 $&c5 0 $&c6 $&vdd ]
  else
    alter @vclk[pwl] = [ 0 0 $&c1 0 $&c2 $&vdd $&c3 $&vdd $&t_fall $&half $&c6 $&vdd ]
  end
  tran $&tstep $&t_stop 0 $&maxstep
  let in_next = time ge t_next
  let peak = vecmax(v(y4) * in_next)
  let right = peak le rail

  if run eq 0
    let long_right = right
    meas tran y_high find v(y4) at=$&t_fall
    foreach stage 1 2 3 4
      meas tran y_cross when v(y$stage)=$&half fall=1
      let arrival = y_cross - t_fall
      echo "figures: arrival stage=$stage delay=$&arrival"
    end
  end
  if run eq 1
    let short_right = right
  end
  if run gt 1
    if right
      let long = tested
    else
      let short = tested
    end
  end
  echo "low phase $&tested s: last Y up to $&peak V, right $&right"
  destroy all
  let run = run + 1
end
let done = run - 2
echo "figures: low_phase needed=$&long long_right=$&long_right short_right=$&short_right steps=$&done y4_before=$&y_high"
echo "figures: end"
.endc
.end

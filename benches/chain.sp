* chain bench: four omber12t__dmux4_1 in a chain, select 0 on every stage

* CLK edges take ramp from rail to rail. An evaluation from t_rise with the first D0 high,
* a low phase of t_low, then an evaluation with every data input low. The low phase is
* measured between the 50% points of CLK.
.param ramp=100p t_rise=1n t_high=3n t_low=3n
.param t_fall={t_rise + t_high} t_rise_next={t_rise + t_high + t_low}

Vpwr vpwr 0 {vdd}
Vlow low 0 0
Vclk clk 0 pwl(0 0 {t_rise} 0 {t_rise + ramp} {vdd} {t_fall} {vdd} {t_fall + ramp} 0
+ {t_rise_next} 0 {t_rise_next + ramp} {vdd})

* the first D0 rises once CLK is high and falls with CLK, as a domino output would
Vd0 d0 0 pwl(0 0 {t_rise + ramp} 0 {t_rise + 2 * ramp} {vdd} {t_fall} {vdd} {t_fall + ramp} 0)

* Stage k's D0 is stage k-1's Y, D1 to D3 are low and S0 = S1 = 0. Each Y carries the
* next D0 and 3 fF of wire, the last one 5 fF.
X1 clk d0 low low low low vpwr low vpwr y1 vpwr 0 omber12t__dmux4_1
X2 clk y1 low low low low vpwr low vpwr y2 vpwr 0 omber12t__dmux4_1
X3 clk y2 low low low low vpwr low vpwr y3 vpwr 0 omber12t__dmux4_1
X4 clk y3 low low low low vpwr low vpwr y4 vpwr 0 omber12t__dmux4_1
Cw1 y1 0 3f
Cw2 y2 0 3f
Cw3 y3 0 3f
Cy4 y4 0 5f

.control
set num_threads=1

* scalars made before the first analysis live in the const plot and survive each reset
let ramp = 100p
let t_rise = 1n
let t_high = 3n
let t_fall = t_rise + t_high
let rise_end = t_rise + ramp
let step = 1p
let short = 0
let long = 3n
let steps = 12
let t_low = 0
let t_end = 0
let t_next = 0
let run = 0
let supply = 0
let passed = 0
let passed_short = 0
let passed_long = 0
let y4_peak = 0
let y4_risen = 0
let evaluation_ps = 0
let precharge_ps = 0

* Run 0 has the long low phase and gives the delays, run 1 the short one, and every later
* run halves the bracket. A run passes when the last Y stays within 10% of VDD of VGND from
* the 50% point of the next CLK rise to the end of that evaluation.

while run lt steps + 2
  if run eq 0
    let t_low = long
  end
  if run eq 1
    let t_low = short
  end
  if run gt 1
    let t_low = (short + long) / 2
  end
  let t_next = t_fall + t_low
  let t_end = t_next + t_high

  * the first run takes CLK as the netlist gives it, the later ones move its last rise
  if run gt 0
    let fall_end = t_fall + ramp
    let next_end = t_next + ramp
    alter @vclk[pwl] = [ 0 0 $&t_rise 0 $&rise_end $&supply $&t_fall $&supply $&fall_end 0 $&t_next 0 $&next_end $&supply ]
  end
  tran $&step $&t_end 0 10p
  let supply = vecmax(v(vpwr))
  let in_next = time ge t_next + ramp / 2
  let y4_peak = vecmax(v(y4) * in_next)
  let passed = y4_peak le 0.1 * supply

  * delays from the 50% point of CLK, by counting 1 ps samples before the last Y crosses
  if run eq 0
    let passed_long = passed
    linearize v(vpwr) v(y4)
    let in_high = (time ge t_rise) * (time lt t_fall)
    let in_low = (time ge t_fall) * (time lt t_next)
    let y4_risen = v(y4)[floor((t_fall - step) / step + 0.5)] ge 0.9 * supply
    let below = in_high * (v(y4) lt supply / 2)
    let above = in_low * (v(y4) gt supply / 2)
    let evaluation_ps = (mean(below) * length(below) * step - ramp / 2) / 1p
    let precharge_ps = (mean(above) * length(above) * step - ramp / 2) / 1p
  end
  if run eq 1
    let passed_short = passed
  end
  if run gt 1
    if passed
      let long = t_low
    else
      let short = t_low
    end
  end
  echo "run $&run: low phase $&t_low s, last Y up to $&y4_peak V, passed $&passed"
  destroy all
  let run = run + 1
end

* figures only where the runs make sense, so that a missing one fails its row
if y4_risen
  echo "dmux4_evaluation_ps = $&evaluation_ps"
else
  echo "the last Y did not rise in the first evaluation"
end
if passed_long
  echo "dmux4_precharge_ps = $&precharge_ps"
else
  echo "the last Y is not low after a low phase of 3 ns"
end
if passed_long * (1 - passed_short)
  let clk_low_ps = long / 1p
  echo "dmux4_clk_low_ps = $&clk_low_ps"
else
  echo "the bisection has no bracket: long phase passed $&passed_long, short phase passed $&passed_short"
end
.endc

.end

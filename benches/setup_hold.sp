* setup_hold bench: D falling before CLK rises, and the CLK low pulse, of omber12t__dmux4_1

* The tt Liberty's constraints as parameters in seconds, written by make bench-values
.include $ROOT/build/benches/dmux4_constraints.spice

Vpwr vpwr 0 {vdd}
.csparam supply={vdd}
Vlow low 0 0

* Edges are 50 ps straight ramps (83.3 ps rail to rail) and every Y carries 0.5 fF, as the
* characteriser's constraint runs have them. Every time below is a 50% point. The control
* section sets the sources before each run.
Vclk_setup clk_setup 0 pwl(0 0 1 0)
Vclk_pulse clk_pulse 0 pwl(0 0 1 0)
Vd0_setup d0_setup 0 pwl(0 0 1 0)
Vd1_setup d1_setup 0 pwl(0 0 1 0)
Vd2_setup d2_setup 0 pwl(0 0 1 0)
Vd3_setup d3_setup 0 pwl(0 0 1 0)
Vd0_pulse d0_pulse 0 pwl(0 0 1 0)
Vd1_pulse d1_pulse 0 pwl(0 0 1 0)
Vd2_pulse d2_pulse 0 pwl(0 0 1 0)
Vd3_pulse d3_pulse 0 pwl(0 0 1 0)

* Setup: cell k selects D(k), which rises in an evaluation, is still high as CLK falls at
* 3 ns, and falls a setup time before CLK rises again at 5 ns.
Xsetup0 clk_setup d0_setup low low low low vpwr low vpwr y0_setup vpwr 0 omber12t__dmux4_1
Xsetup1 clk_setup low d1_setup low low vpwr low low vpwr y1_setup vpwr 0 omber12t__dmux4_1
Xsetup2 clk_setup low low d2_setup low low vpwr vpwr low y2_setup vpwr 0 omber12t__dmux4_1
Xsetup3 clk_setup low low low d3_setup vpwr low vpwr low y3_setup vpwr 0 omber12t__dmux4_1
Cy0_setup y0_setup 0 0.5f
Cy1_setup y1_setup 0 0.5f
Cy2_setup y2_setup 0 0.5f
Cy3_setup y3_setup 0 0.5f

* Pulse: cell k selects D(k), which rises in an evaluation and falls with CLK at 3 ns.
* CLK rises again a pulse width later.
Xpulse0 clk_pulse d0_pulse low low low low vpwr low vpwr y0_pulse vpwr 0 omber12t__dmux4_1
Xpulse1 clk_pulse low d1_pulse low low vpwr low low vpwr y1_pulse vpwr 0 omber12t__dmux4_1
Xpulse2 clk_pulse low low d2_pulse low low vpwr vpwr low y2_pulse vpwr 0 omber12t__dmux4_1
Xpulse3 clk_pulse low low low d3_pulse vpwr low vpwr low y3_pulse vpwr 0 omber12t__dmux4_1
Cy0_pulse y0_pulse 0 0.5f
Cy1_pulse y1_pulse 0 0.5f
Cy2_pulse y2_pulse 0 0.5f
Cy3_pulse y3_pulse 0 0.5f

.control
set num_threads=1

* scalars made before the first analysis live in the const plot and survive each destroy
let ramp = 50p / 0.6
let half = ramp / 2
let t_rise = 1n
let t_data = 1.3n
let t_fall = 3n
let t_next = 5n
let t_high = 2n
let t_stop = 7.2n
let steps = 12
let runs = steps + 4
let rail = 0.1 * supply
let run = 0
let t_d = 0
let t_r = 0
let trough = 0
let peak = 0
let dip = 0
let right = 0
let tested = 0
let least = 0
let all_pulse_right = 0
let tested_pulse = 0
let tested_setup = vector(4) * 0
let setup_right = vector(4) * 0
let pulse_right = vector(4) * 0
let setup_short = vector(4) * 0
let setup_long = vector(4) * 0 + 1n
let setup_ends = vector(4) * 0
let pulse_short = ramp
let pulse_long = 1n
let pulse_ends = 0
let setup_errors = 0
let setup_short_right = 0
let pulse_errors = 0
let pulse_short_right = 0
let setup_needed = 0
let pulse_needed = 0

let liberty_setup = vector(4) * 0
let liberty_setup[0] = dmux4_setup_d0
let liberty_setup[1] = dmux4_setup_d1
let liberty_setup[2] = dmux4_setup_d2
let liberty_setup[3] = dmux4_setup_d3
let liberty_pulse = dmux4_pulse_low

* CLK and D edges common to every run
let c1 = t_rise - half
let c2 = t_rise + half
let c3 = t_fall - half
let c4 = t_fall + half
let d1 = t_data - half
let d2 = t_data + half

* Run 0 is at the Liberty values and run 1 is 30% short of them. Runs 2 and 3 are the long
* and the short ends of the searches, and every later run halves each bracket, one for each
* D pin and one for the pulse, which every cell must pass. A read is right when Y stays
* within 10% of VDD of VGND from the 50% point of the CLK rise until CLK falls again.
while run lt runs
  if run eq 0
    let tested_setup = liberty_setup
    let tested_pulse = liberty_pulse
  end
  if run eq 1
    let tested_setup = 0.7 * liberty_setup
    let tested_pulse = 0.7 * liberty_pulse
  end
  if run eq 2
    let tested_setup = setup_long
    let tested_pulse = pulse_long
  end
  if run eq 3
    let tested_setup = setup_short
    let tested_pulse = pulse_short
  end
  if run gt 3
    let tested_setup = (setup_short + setup_long) / 2
    let tested_pulse = (pulse_short + pulse_long) / 2
  end

  * setup cells: D falls its own setup time before CLK rises at t_next
  let c5 = t_next - half
  let c6 = t_next + half
  let c7 = t_next + t_high - half
  let c8 = t_next + t_high + half
  alter @vclk_setup[pwl] = [ 0 0 $&c1 0 $&c2 $&supply $&c3 $&supply $&c4 0 $&c5 0 $&c6 $&supply $&c7 $&supply $&c8 0 ]
  foreach k 0 1 2 3
    let t_d = t_next - tested_setup[$k]
    let d3 = t_d - half
    let d4 = t_d + half
    alter @vd{$k}_setup[pwl] = [ 0 0 $&d1 0 $&d2 $&supply $&d3 $&supply $&d4 0 ]
  end

  * Pulse cells: D falls with CLK, and CLK rises a pulse width later. A pulse shorter than
  * the ramp turns back before it reaches 0 V.
  let t_r = t_fall + tested_pulse
  let c6 = t_r + half
  let c7 = t_r + t_high - half
  let c8 = t_r + t_high + half
  if tested_pulse gt ramp
    let c5 = t_r - half
    alter @vclk_pulse[pwl] = [ 0 0 $&c1 0 $&c2 $&supply $&c3 $&supply $&c4 0 $&c5 0 $&c6 $&supply $&c7 $&supply $&c8 0 ]
  else
    let c5 = t_fall + tested_pulse / 2
    let trough = supply * (ramp - tested_pulse) / (2 * ramp)
    alter @vclk_pulse[pwl] = [ 0 0 $&c1 0 $&c2 $&supply $&c3 $&supply $&c5 $&trough $&c6 $&supply $&c7 $&supply $&c8 0 ]
  end
  foreach k 0 1 2 3
    alter @vd{$k}_pulse[pwl] = [ 0 0 $&d1 0 $&d2 $&supply $&c3 $&supply $&c4 0 ]
  end

  tran 1p $&t_stop 0 4p

  * reads, from the 50% point of the CLK rise until CLK starts to fall
  let in_setup = (time ge t_next) * (time le t_next + t_high - half)
  let in_pulse = (time ge t_r) * (time le t_r + t_high - half)
  foreach k 0 1 2 3
    let peak = vecmax(v(y{$k}_setup) * in_setup - supply * (1 - in_setup))
    let dip = vecmin(v(y{$k}_setup) * in_setup + supply * (1 - in_setup))
    let setup_right[$k] = (peak le rail) * (dip ge -rail)
    let tested = tested_setup[$k] / 1p
    let right = setup_right[$k]
    echo "run $&run: setup of D$k $&tested ps, Y from $&dip to $&peak V, right $&right"
  end
  foreach k 0 1 2 3
    let peak = vecmax(v(y{$k}_pulse) * in_pulse - supply * (1 - in_pulse))
    let dip = vecmin(v(y{$k}_pulse) * in_pulse + supply * (1 - in_pulse))
    let pulse_right[$k] = (peak le rail) * (dip ge -rail)
    let tested = tested_pulse / 1p
    let right = pulse_right[$k]
    echo "run $&run: pulse with D$k $&tested ps, Y from $&dip to $&peak V, right $&right"
  end
  let all_pulse_right = mean(pulse_right) eq 1

  * Right reads are counted at the values, wrong ones 30% short, so that a read that is
  * not judged counts against the cell either way.
  if run eq 0
    let setup_errors = 4 - mean(setup_right) * 4
    let pulse_errors = 4 - mean(pulse_right) * 4
  end
  if run eq 1
    let setup_short_right = 4 - mean(1 - setup_right) * 4
    let pulse_short_right = 4 - mean(1 - pulse_right) * 4
  end
  if run eq 2
    let setup_ends = setup_right
    let pulse_ends = all_pulse_right
  end
  if run eq 3
    let setup_ends = setup_ends * (1 - setup_right)
    let pulse_ends = pulse_ends * (1 - all_pulse_right)
  end
  if run gt 3
    let setup_long = setup_right * tested_setup + (1 - setup_right) * setup_long
    let setup_short = setup_right * setup_short + (1 - setup_right) * tested_setup
    if all_pulse_right
      let pulse_long = tested_pulse
    else
      let pulse_short = tested_pulse
    end
  end
  destroy all
  let run = run + 1
end

echo "dmux4_setup_errors = $&setup_errors"
echo "dmux4_setup_short_right = $&setup_short_right"
echo "dmux4_pulse_errors = $&pulse_errors"
echo "dmux4_pulse_short_right = $&pulse_short_right"

* the least working values, only where both ends of a search held
if mean(setup_ends) eq 1
  foreach k 0 1 2 3
    let least = setup_long[$k] / 1p
    echo "least setup of D$k: $&least ps"
  end
  let setup_needed = vecmax(setup_long) / 1p
  echo "dmux4_setup_needed_ps = $&setup_needed"
else
  echo "the setup search has no bracket for every D pin"
end
if pulse_ends
  let pulse_needed = pulse_long / 1p
  echo "dmux4_pulse_needed_ps = $&pulse_needed"
else
  echo "the pulse search has no bracket"
end
.endc

.end

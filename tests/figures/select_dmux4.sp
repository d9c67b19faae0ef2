* omber12t__dmux4_1 select to Y during evaluation, each select rising and falling with its complement
.include models_tt.spice
.include point.spice
.option noinit klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1

* CLK rises at t_clock, the newly selected D at t_data, and the select pair moves at t_select.
* The control section sets each case's sources.
vpwr vpwr 0 {vdd}
vclk clk 0 pwl(0 0 {t_clock - ramp_data / 2} 0 {t_clock + ramp_data / 2} {vdd})
vd0 d0 0 pwl(0 0 1 0)
vd1 d1 0 pwl(0 0 1 0)
vd2 d2 0 pwl(0 0 1 0)
vd3 d3 0 0
vs0 s0 0 pwl(0 0 1 0)
vs0_n s0_n 0 pwl(0 {vdd} 1 {vdd})
vs1 s1 0 pwl(0 0 1 0)
vs1_n s1_n 0 pwl(0 {vdd} 1 {vdd})
xmux clk d0 d1 d2 d3 s0 s0_n s1 s1_n y vpwr 0 omber12t__dmux4_1
cload y 0 {load}

.control
set num_threads=1
let half = vdd / 2
let low_level = (1 - slew_share) / 2 * vdd
let high_level = (1 + slew_share) / 2 * vdd
let d_start = t_data - ramp_data / 2
let d_end = t_data + ramp_data / 2
let s_start = t_select - ramp_select / 2
let s_end = t_select + ramp_select / 2
let before = t_select - 0.1n
let delay = 0
let slew = 0
let y_end = 0

* S0 and S1 each rise onto a high D and fall onto a high D; the other select stays at 0
foreach case 0 1 2 3
  alter @vd0[pwl] = [ 0 0 1 0 ]
  alter @vd1[pwl] = [ 0 0 1 0 ]
  alter @vd2[pwl] = [ 0 0 1 0 ]
  alter @vs0[pwl] = [ 0 0 1 0 ]
  alter @vs0_n[pwl] = [ 0 $&vdd 1 $&vdd ]
  alter @vs1[pwl] = [ 0 0 1 0 ]
  alter @vs1_n[pwl] = [ 0 $&vdd 1 $&vdd ]
  if $case eq 0
    set input = S0
    set edge = rise
    set data = D1
    alter @vd1[pwl] = [ 0 0 $&d_start 0 $&d_end $&vdd ]
    alter @vs0[pwl] = [ 0 0 $&s_start 0 $&s_end $&vdd ]
    alter @vs0_n[pwl] = [ 0 $&vdd $&s_start $&vdd $&s_end 0 ]
  end
  if $case eq 1
    set input = S0
    set edge = fall
    set data = D0
    alter @vd0[pwl] = [ 0 0 $&d_start 0 $&d_end $&vdd ]
    alter @vs0[pwl] = [ 0 $&vdd $&s_start $&vdd $&s_end 0 ]
    alter @vs0_n[pwl] = [ 0 0 $&s_start 0 $&s_end $&vdd ]
  end
  if $case eq 2
    set input = S1
    set edge = rise
    set data = D2
    alter @vd2[pwl] = [ 0 0 $&d_start 0 $&d_end $&vdd ]
    alter @vs1[pwl] = [ 0 0 $&s_start 0 $&s_end $&vdd ]
    alter @vs1_n[pwl] = [ 0 $&vdd $&s_start $&vdd $&s_end 0 ]
  end
  if $case eq 3
    set input = S1
    set edge = fall
    set data = D0
    alter @vd0[pwl] = [ 0 0 $&d_start 0 $&d_end $&vdd ]
    alter @vs1[pwl] = [ 0 $&vdd $&s_start $&vdd $&s_end 0 ]
    alter @vs1_n[pwl] = [ 0 0 $&s_start 0 $&s_end $&vdd ]
  end
  tran $&tstep $&t_stop 0 $&maxstep

  * delay from the select's 50% point, and Y's slew between the Liberty's thresholds
  meas tran select_cross when v({$input})=$&half {$edge}=1
  meas tran y_cross when v(y)=$&half rise=1
  meas tran y_low when v(y)=$&low_level rise=1
  meas tran y_high when v(y)=$&high_level rise=1
  meas tran y_start find v(y) at=$&before
  let y_end = v(y)[length(v(y)) - 1]
  let delay = y_cross - select_cross
  let slew = y_high - y_low
  echo "figures: select input=$input edge=$edge data=$data delay=$&delay slew=$&slew y_start=$&y_start y_end=$&y_end"
  destroy all
end
echo "figures: end"
.endc
.end

* omber12t__inv_1 supply charge for one rising and one falling input edge
.include models_tt.spice
.include point.spice
.option noinit klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1

* A rises with its midpoint at t_rise and falls at t_fall; each half window starts window_lead before its edge
vpwr vpwr 0 {vdd}
va a 0 pwl(0 0 {t_rise - ramp_rise / 2} 0 {t_rise + ramp_rise / 2} {vdd}
+ {t_fall - ramp_fall / 2} {vdd} {t_fall + ramp_fall / 2} 0)
xinv a y vpwr 0 omber12t__inv_1
cload y 0 {load}

.control
set num_threads=1
let rise_start = t_rise - window_lead
let fall_start = t_fall - window_lead
let fall_end = fall_start + t_fall - t_rise
tran $&tstep $&fall_end 0 $&maxstep
meas tran charge_a_rise integ i(vpwr) from=$&rise_start to=$&fall_start
meas tran charge_a_fall integ i(vpwr) from=$&fall_start to=$&fall_end
let window = fall_start - rise_start
let y_high = v(y)[0]
meas tran y_low find v(y) at=$&fall_start
let y_end = v(y)[length(v(y)) - 1]
echo "figures: energy input=rise window=$&window charge=$&charge_a_rise y_start=$&y_high y_end=$&y_low"
echo "figures: energy input=fall window=$&window charge=$&charge_a_fall y_start=$&y_low y_end=$&y_end"
echo "figures: end"
.endc
.end

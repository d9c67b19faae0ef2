* omber12t__dmux4_1 keeper droop against leakage times time over capacitance
.include point.spice
.option gmin=1e-15

* Evaluation with select 1 (D1 low, the other D inputs high), the pattern of the keeper
* bench, on three copies. xstatic has no keeper and its inputs held at their evaluation
* levels, with DYN at VDD from vstatic: its operating point gives the leakage out of DYN
* and its small-signal admittance the capacitance of DYN. xfloat has no keeper either and
* goes through precharge and evaluation, with DYN held at VDD by a switch until release_at.
* xkept is the cell itself.
vpwr vpwr 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vclk clk 0 pwl(0 0 2n 0 2.05n {vdd})
vdata data 0 pwl(0 0 2.15n 0 2.2n {vdd})
vrelease release 0 pwl(0 1 {release_at} 1 {release_at + 1p} 0)
vstatic static_dyn 0 dc {vdd} ac 1

xstatic high high low high high high low low high static_y vpwr 0 static_dyn keeperless
xfloat clk data low data data high low low high float_y vpwr 0 float_dyn keeperless
xkept clk data low data data high low low high kept_y vpwr 0 omber12t__dmux4_1
cstatic static_y 0 5f
cfloat float_y 0 5f
ckept kept_y 0 5f

* the switch's off state leaks 1e-15 S, far below the cell
sfloat float_dyn vpwr release 0 release_switch
.model release_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

.control
set num_threads=1

* vectors made before the first analysis live in the const plot, which every later plot sees
let current = 0
let capacitance = 0

* net current out of DYN at VDD
op
let current = -i(vstatic)

* capacitance of DYN from the imaginary part of its admittance
ac lin 1 $&frequency $&frequency
let capacitance = -imag(i(vstatic)) / (2 * pi * frequency)

* droop of the copy that floats from release_at, over the window
tran 0.1n $&hold_end 0 $&max_step
let window_end = release_at + window
meas tran float_start find v(float_dyn) at=$&release_at
meas tran float_end find v(float_dyn) at=$&window_end
let droop = float_start - float_end

* the cell with its keeper, from CLK rise to the end
let in_evaluation = time ge 2n
let kept_dyn = v(xkept.dyn) + (1 - in_evaluation) * 10
let kept_droop = vdd - vecmin(kept_dyn)
let kept_span = hold_end - 2n

echo "figures: keeper vdd=$&vdd current=$&current capacitance=$&capacitance window=$&window droop=$&droop kept_droop=$&kept_droop kept_span=$&kept_span"
echo "figures: end"
.endc
.end

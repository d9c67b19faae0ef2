* read bench: stored values of omber12t__cfglatch_1 and selected inputs of omber12t__dmux4_1

* supply
Vpwr vpwr 0 {vdd}

* latch under test, 5 fF on each output
Xlatch latch_d latch_gate latch_q latch_q_n vpwr 0 omber12t__cfglatch_1
Cq latch_q 0 5f
Cq_n latch_q_n 0 5f

* writes at 2, 17 and 32 ns (0, 1, 0), D toggling every 2 ns in between
Vgate latch_gate 0 pulse(0 {vdd} 2n 100p 100p 2n 15n)
Vd latch_d 0 pwl(
+ 0 0
+ 6n 0 6.1n {vdd} 8n {vdd} 8.1n 0 10n 0 10.1n {vdd} 12n {vdd} 12.1n 0 14n 0 14.1n {vdd}
+ 21n {vdd} 21.1n 0 23n 0 23.1n {vdd} 25n {vdd} 25.1n 0 27n 0 27.1n {vdd} 29n {vdd} 29.1n 0
+ 36n 0 36.1n {vdd} 38n {vdd} 38.1n 0 40n 0 40.1n {vdd} 42n {vdd} 42.1n 0 44n 0 44.1n {vdd})

* dmux4 under test, 5 fF on Y
Xmux mux_clk mux_d0 mux_d1 mux_d2 mux_d3 mux_s0 mux_s0_n mux_s1 mux_s1_n mux_y vpwr 0 omber12t__dmux4_1
Cmux_y mux_y 0 5f

* CLK rises every 3.6 ns from 3.8 ns and stays high for 1.8 ns. A D input is high only
* in the cycles where its pattern line is 1, from 100 ps after CLK rises until CLK falls,
* as a domino output on the same clock would be. Selects and patterns change 0.4 ns after
* CLK falls. Each select gets three cycles: its D at 1, at 0, and at 0 with the other
* three D inputs at 1.
Vmux_clk mux_clk 0 pulse(0 {vdd} 3.8n 50p 50p 1.75n 3.6n)
Vmux_data mux_data 0 pulse(0 {vdd} 3.95n 50p 50p 1.6n 3.6n)
Vmux_s0 mux_s0 0 pwl(0 0 13.2n 0 13.21n {vdd} 24n {vdd} 24.01n 0 34.8n 0 34.81n {vdd})
Vmux_s1 mux_s1 0 pwl(0 0 24n 0 24.01n {vdd})
Bmux_s0_n mux_s0_n 0 v = v(vpwr) - v(mux_s0)
Bmux_s1_n mux_s1_n 0 v = v(vpwr) - v(mux_s1)
Vmux_p0 mux_p0 0 pwl(0 1 6n 1 6.01n 0 20.4n 0 20.41n 1 24n 1 24.01n 0 31.2n 0 31.21n 1 34.8n 1 34.81n 0 42n 0 42.01n 1)
Vmux_p1 mux_p1 0 pwl(0 0 9.6n 0 9.61n 1 16.8n 1 16.81n 0 31.2n 0 31.21n 1 34.8n 1 34.81n 0 42n 0 42.01n 1)
Vmux_p2 mux_p2 0 pwl(0 0 9.6n 0 9.61n 1 13.2n 1 13.21n 0 20.4n 0 20.41n 1 27.6n 1 27.61n 0 42n 0 42.01n 1)
Vmux_p3 mux_p3 0 pwl(0 0 9.6n 0 9.61n 1 13.2n 1 13.21n 0 20.4n 0 20.41n 1 24n 1 24.01n 0 31.2n 0 31.21n 1
+ 38.4n 1 38.41n 0)
Bmux_d0 mux_d0 0 v = v(mux_data) * v(mux_p0)
Bmux_d1 mux_d1 0 v = v(mux_data) * v(mux_p1)
Bmux_d2 mux_d2 0 v = v(mux_data) * v(mux_p2)
Bmux_d3 mux_d3 0 v = v(mux_data) * v(mux_p3)

.control
set num_threads=1
tran 10p 46n
linearize v(vpwr) v(latch_q) v(latch_q_n) v(mux_y)

* checks: one after each write, then one after each D edge while GATE is low
compose latch_times values 5n 7n 9n 11n 13n 15n 20n 22n 24n 26n 28n 30n 35n 37n 39n 41n 43n 45n
compose latch_stored values 0 0 0 0 0 0 1 1 1 1 1 1 0 0 0 0 0 0

* an output is right when it lies within 10% of the rail it should be at. Right outputs are
* counted, not wrong ones, so that a check past the end of a short or missing run counts as wrong.
let covered = 0
let covered = length(v(latch_q))
let right = 0
let i = 0
while i lt length(latch_times)
  let time_checked = latch_times[i]
  let stored = latch_stored[i]
  let k = floor(time_checked / 10p + 0.5)
  if k lt covered
    let rail = v(vpwr)[k]
    let q = v(latch_q)[k]
    let q_n = v(latch_q_n)[k]
    if stored eq 1
      let right_here = (q ge 0.9 * rail) + (q_n le 0.1 * rail)
    else
      let right_here = (q le 0.1 * rail) + (q_n ge 0.9 * rail)
    end
    echo "latch check at $&time_checked s: stored $&stored, Q $&q V, Q_N $&q_n V, right $&right_here of 2"
    let right = right + right_here
  else
    echo "latch check at $&time_checked s: past the end of the run"
  end
  let i = i + 1
end
let cfglatch_errors = 2 * length(latch_times) - right
echo "cfglatch_errors = $&cfglatch_errors"

* dmux4: Y low at the end of every precharge, and the selected D at the end of every evaluation
compose mux_times values 3.7n 5.5n 7.3n 9.1n 10.9n 12.7n 14.5n 16.3n 18.1n 19.9n 21.7n 23.5n
+ 25.3n 27.1n 28.9n 30.7n 32.5n 34.3n 36.1n 37.9n 39.7n 41.5n 43.3n 45.1n
compose mux_expected values 0 1 0 0 0 0 0 1 0 0 0 0 0 1 0 0 0 0 0 1 0 0 0 0
let right = 0
let i = 0
while i lt length(mux_times)
  let time_checked = mux_times[i]
  let expected = mux_expected[i]
  let k = floor(time_checked / 10p + 0.5)
  if k lt covered
    let rail = v(vpwr)[k]
    let y = v(mux_y)[k]
    if expected eq 1
      let right_here = y ge 0.9 * rail
    else
      let right_here = y le 0.1 * rail
    end
    echo "dmux4 check at $&time_checked s: expected $&expected, Y $&y V, right $&right_here of 1"
    let right = right + right_here
  else
    echo "dmux4 check at $&time_checked s: past the end of the run"
  end
  let i = i + 1
end
let dmux4_errors = length(mux_times) - right
echo "dmux4_errors = $&dmux4_errors"
.endc

.end

* read bench: stored values of omber12t__cfglatch_1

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

.control
set num_threads=1
tran 10p 46n
linearize v(vpwr) v(latch_q) v(latch_q_n)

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
.endc

.end

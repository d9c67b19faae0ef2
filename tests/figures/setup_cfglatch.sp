* omber12t__cfglatch_1 setup of D against the falling GATE, found by bisection
.include models_tt.spice
.include point.spice
.option noinit klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1

* GATE falls with its midpoint at tgate, D moves before it and returns long after
vpwr vpwr 0 {vdd}
vgate gate 0 pwl(0 {vdd} {tgate - ramp_gate / 2} {vdd} {tgate + ramp_gate / 2} 0)
vd d 0 pwl(0 0 1n 0)
xlatch d gate q q_n vpwr 0 omber12t__cfglatch_1
cq q 0 {load_q}
cqn q_n 0 {load_qn}

.control
set num_threads=1

* vectors made before the first analysis live in the const plot and survive destroy
let half = vdd / 2
let rail = 0.1 * vdd
let tstop = tgate + end_after
let d0 = 0
let d1 = 0
let q_reach_level = 0
let qn_reach_level = 0
let ramp_to = 0
let ramp_back = 0
let run = 0
let low = 0
let high = 0
let long_pass = 0
let short_pass = 0
let setup = 0
let t_d = 0
let t1 = 0
let t2 = 0
let t3 = 0
let t4 = 0
let q_end = 0
let qn_end = 0
let pass = 0
let delay_q = 0
let delay_qn = 0
let reference_q = 0
let reference_qn = 0
let tolerance_q = 0
let tolerance_qn = 0
let done = 0
let capture_low = 0
let capture_high = 0
let capture_light = 0
let capture_loaded = 0
let step = 0

foreach falling 0 1
  let d0 = $falling * vdd
  let d1 = vdd - d0
  let q_reach_level = 0.9 * d1 + 0.1 * d0
  let qn_reach_level = 0.9 * d0 + 0.1 * d1
  if d0 eq 0
    set edge = rise
    let ramp_to = ramp_rise
    let ramp_back = ramp_fall
  else
    set edge = fall
    let ramp_to = ramp_fall
    let ramp_back = ramp_rise
  end

  * run -1 is the long setup with the light load on Q_N, which sets the push-out
  * allowed in seconds. The allowance stays fixed, because 1% of Q_N's own delay
  * into 10 fF would let the latch's capture boundary move unseen. Run 0 is the
  * long setup with the load under test, run 1 the short one, then the bisection.
  let run = -1
  let low = short_setup
  let high = long_setup
  let long_pass = 0
  let short_pass = 0
  while run < steps + 2
    if run eq -1
      alter cqn = $&load_q
    else
      alter cqn = $&load_qn
    end
    if run < 1
      let setup = long_setup
    else
      if run eq 1
        let setup = short_setup
      else
        let setup = (low + high) / 2
      end
    end

    let t_d = tgate - setup
    let t1 = t_d - ramp_to / 2
    let t2 = t_d + ramp_to / 2
    let t3 = tgate + return_after - ramp_back / 2
    let t4 = tgate + return_after + ramp_back / 2
    alter @vd[pwl] = [ 0 $&d0 $&t1 $&d0 $&t2 $&d1 $&t3 $&d1 $&t4 $&d0 ]
    tran $&tstep $&tstop 0 $&maxstep

    * stored value after D has returned, then one clean edge on each output
    let q_end = v(q)[length(v(q)) - 1]
    let qn_end = v(q_n)[length(v(q_n)) - 1]
    let pass = 0
    if abs(q_end - d1) < rail
      if abs(qn_end - d0) < rail
        let pass = 1
      end
    end
    if pass eq 1
      meas tran q_first when v(q)=$&half cross=1
      meas tran q_last when v(q)=$&half cross=LAST
      meas tran qn_first when v(q_n)=$&half cross=1
      meas tran qn_last when v(q_n)=$&half cross=LAST
      if q_last - q_first > 1e-13
        let pass = 0
      end
      if qn_last - qn_first > 1e-13
        let pass = 0
      end
      let delay_q = q_first - t_d
      let delay_qn = qn_first - t_d

      * an output within 10 percent of its new rail must not drop back by another 10 percent
      meas tran q_reach when v(q)=$&q_reach_level cross=1
      meas tran qn_reach when v(q_n)=$&qn_reach_level cross=1
      if d1 gt half
        meas tran q_back min v(q) from=$&q_reach to=$&tstop
        meas tran qn_back max v(q_n) from=$&qn_reach to=$&tstop
      else
        meas tran q_back max v(q) from=$&q_reach to=$&tstop
        meas tran qn_back min v(q_n) from=$&qn_reach to=$&tstop
      end
      if abs(q_back - d1) > 2 * rail
        let pass = 0
      end
      if abs(qn_back - d0) > 2 * rail
        let pass = 0
      end
    end

    * push-out against the long setup
    if run eq -1
      let tolerance_q = delay_q * pushout
      let tolerance_qn = delay_qn * pushout
      if pass eq 0
        let tolerance_q = -1
      end
    end
    if run eq 0
      let long_pass = pass
      let reference_q = delay_q
      let reference_qn = delay_qn
    end
    if run > 0
      if pass eq 1
        if delay_q > reference_q + tolerance_q
          let pass = 0
        end
        if delay_qn > reference_qn + tolerance_qn
          let pass = 0
        end
      end
      if run eq 1
        let short_pass = pass
      else
        if pass eq 1
          let high = setup
        else
          let low = setup
        end
      end
    end
    destroy all
    let run = run + 1
  end
  let done = run - 2
  echo "figures: setup edge=$edge long_pass=$&long_pass short_pass=$&short_pass steps=$&done setup=$&high fail=$&low reference_q=$&reference_q reference_qn=$&reference_qn tolerance_q=$&tolerance_q tolerance_qn=$&tolerance_qn"

  * capture boundary: the stored value alone, with the light load on Q_N and then the test load
  foreach loaded 0 1
    if $loaded eq 0
      alter cqn = $&load_q
    else
      alter cqn = $&load_qn
    end
    let capture_low = short_setup
    let capture_high = long_setup
    let step = 0
    while step < steps
      let setup = (capture_low + capture_high) / 2
      let t_d = tgate - setup
      let t1 = t_d - ramp_to / 2
      let t2 = t_d + ramp_to / 2
      let t3 = tgate + return_after - ramp_back / 2
      let t4 = tgate + return_after + ramp_back / 2
      alter @vd[pwl] = [ 0 $&d0 $&t1 $&d0 $&t2 $&d1 $&t3 $&d1 $&t4 $&d0 ]
      tran $&tstep $&tstop 0 $&maxstep
      let q_end = v(q)[length(v(q)) - 1]
      let qn_end = v(q_n)[length(v(q_n)) - 1]
      let pass = 0
      if abs(q_end - d1) < rail
        if abs(qn_end - d0) < rail
          let pass = 1
        end
      end
      if pass eq 1
        let capture_high = setup
      else
        let capture_low = setup
      end
      destroy all
      let step = step + 1
    end
    if $loaded eq 0
      let capture_light = capture_high
    else
      let capture_loaded = capture_high
    end
  end
  echo "figures: capture edge=$edge steps=$&step light=$&capture_light loaded=$&capture_loaded"
end
echo "figures: end"
.endc
.end

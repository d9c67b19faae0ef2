* omber12t__cfglatch_1 hold of D against the falling GATE, found by bisection at three GATE slews
.include models_tt.spice
.include point.spice
.option noinit klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1

* GATE falls with its midpoint at tgate, and D moves once with its midpoint at tgate + hold
vpwr vpwr 0 {vdd}
vgate gate 0 pwl(0 {vdd} 1n {vdd})
vd d 0 pwl(0 0 1n 0)
xlatch d gate q q_n vpwr 0 omber12t__cfglatch_1
cq q 0 {load}
cqn q_n 0 {load}

.control
set num_threads=1

* vectors made before the first analysis live in the const plot and survive destroy
let rail = 0.1 * vdd
let d0 = 0
let d1 = 0
let ramp_d = 0
let gate_slew = 0
let ramp_gate = 0
let safe = 0
let tgate = 0
let window = 0
let tstop = 0
let run = 0
let low = 0
let high = 0
let safe_pass = 0
let unsafe_pass = 0
let hold = 0
let t_d = 0
let tg1 = 0
let tg2 = 0
let t1 = 0
let t2 = 0
let q_end = 0
let qn_end = 0
let pass = 0
let done = 0

foreach falling 0 1
  let d0 = $falling * vdd
  let d1 = vdd - d0
  if d0 eq 0
    set edge = rise
    let ramp_d = data_slew / share_rise
  else
    set edge = fall
    let ramp_d = data_slew / share_fall
  end

  foreach which 1 2 3
    let gate_slew = gate_slew_$which
    let ramp_gate = gate_slew / share_fall
    let safe = ramp_gate + late
    * neither edge starts before lead
    let tgate = lead + ramp_gate / 2
    if tgate < lead - early + ramp_d / 2
      let tgate = lead - early + ramp_d / 2
    end
    let window = lead / 2
    let tstop = tgate + safe + ramp_d / 2 + end_after
    let tg1 = tgate - ramp_gate / 2
    let tg2 = tgate + ramp_gate / 2
    alter @vgate[pwl] = [ 0 $&vdd $&tg1 $&vdd $&tg2 0 ]

    * run -2 is the safe end, run -1 the unsafe one, then the bisection
    let run = -2
    let low = early
    let high = safe
    while run < steps
      if run eq -2
        let hold = safe
      else
        if run eq -1
          let hold = early
        else
          let hold = (low + high) / 2
        end
      end
      let t_d = tgate + hold
      let t1 = t_d - ramp_d / 2
      let t2 = t_d + ramp_d / 2
      alter @vd[pwl] = [ 0 $&d0 $&t1 $&d0 $&t2 $&d1 ]
      tran $&tstep $&tstop 0 $&maxstep

      * the stored value d0 on Q and its inverse on Q_N, never more than 10% of VDD off the rail
      let q_end = v(q)[length(v(q)) - 1]
      let qn_end = v(q_n)[length(v(q_n)) - 1]
      if d0 eq 0
        meas tran q_peak max v(q) from=$&window to=$&tstop
        meas tran qn_peak min v(q_n) from=$&window to=$&tstop
      else
        meas tran q_peak min v(q) from=$&window to=$&tstop
        meas tran qn_peak max v(q_n) from=$&window to=$&tstop
      end
      let pass = 1
      if abs(q_end - d0) > rail
        let pass = 0
      end
      if abs(qn_end - d1) > rail
        let pass = 0
      end
      if abs(q_peak - d0) > rail
        let pass = 0
      end
      if abs(qn_peak - d1) > rail
        let pass = 0
      end

      if run eq -2
        let safe_pass = pass
      end
      if run eq -1
        let unsafe_pass = pass
      end
      if run ge 0
        if pass eq 1
          let high = hold
        else
          let low = hold
        end
      end
      destroy all
      let run = run + 1
    end
    let done = run
    echo "figures: hold edge=$edge gate_slew=$&gate_slew data_slew=$&data_slew safe=$&safe unsafe=$&early safe_pass=$&safe_pass unsafe_pass=$&unsafe_pass steps=$&done hold=$&high fail=$&low"
  end
end
echo "figures: end"
.endc
.end

* omber12t__cfglatch_1 D pin capacitance from small-signal AC, GATE held at each level
.include models_tt.spice
.include point.spice
.option noinit klu reltol=1e-4

vpwr vpwr 0 {vdd}
vgate gate 0 0
vd d 0 dc 0 ac 1
xlatch d gate q q_n vpwr 0 omber12t__cfglatch_1
cq q 0 {load}
cqn q_n 0 {load}

* C at each DC level of D; their mean over the swing is the quasi-static charge over swing
.control
set num_threads=1
let point = 0
let d_level = 0
let c_d = 0
foreach gate_level 0 1
  let vgate_level = $gate_level * vdd
  alter vgate dc=$&vgate_level
  let point = 0
  while point <= levels
    let d_level = point * vdd / levels
    alter vd dc=$&d_level
    ac lin 1 $&frequency $&frequency
    let c_d = imag(-i(vd)) / (2 * pi * frequency)
    echo "figures: pincap GATE=$&vgate_level D=$&d_level c=$&c_d"
    destroy all
    let point = point + 1
  end
end
echo "figures: end"
.endc
.end

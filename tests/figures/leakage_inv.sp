* omber12t__inv_1 leakage, one operating point for each input level
.include models_tt.spice
.include point.spice
* ngspice's default gmin of 1e-12 S leaks as much as an off device does
.option noinit klu method=gear reltol=1e-4 gmin=1e-15

vpwr vpwr 0 {vdd}
va a 0 0
xinv a y vpwr 0 omber12t__inv_1

.control
set num_threads=1
foreach level 0 1
  let va_level = $level * vdd
  alter va dc=$&va_level
  op
  let inputs = -v(a) * i(va)
  echo "figures: leakage A=$&v(a) Y=$&v(y) ipwr=$&i(vpwr) pinputs=$&inputs"
  destroy all
end
echo "figures: end"
.endc
.end

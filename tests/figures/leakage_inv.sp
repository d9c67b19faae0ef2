* omber12t__inv_1 leakage, one operating point for each input level
.include models_tt.spice
.include point.spice
.option noinit klu method=gear reltol=1e-4

vpwr vpwr 0 {vdd}
va a 0 0
xinv a y vpwr 0 omber12t__inv_1

.control
set num_threads=1
foreach level 0 1
  let va_level = $level * vdd
  alter va dc=$&va_level
  op
  echo "figures: leakage A=$&v(a) Y=$&v(y) ipwr=$&i(vpwr)"
  destroy all
end
echo "figures: end"
.endc
.end

* keeper bench: omber12t__dmux4_1 dynamic node held for 10 us with every leg off

* The default gmin of 1e-12 S would draw far more out of DYN at -40 C than the off devices
* leak, so it is lowered.
.option gmin=1e-15

Vpwr vpwr 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}

* Precharge until 2 ns, then evaluate for 10 us. The unselected D inputs rise 100 ps
* after CLK, as domino outputs on the same clock would, and discharge every node below
* the off legs.
Vclk clk 0 pwl(0 0 2n 0 2.05n {vdd})
Vdata data 0 pwl(0 0 2.15n 0 2.2n {vdd})

* one cell for each select, its own D low and the other three high
Xsel0 clk low data data data low high low high y0 vpwr 0 omber12t__dmux4_1
Xsel1 clk data low data data high low low high y1 vpwr 0 omber12t__dmux4_1
Xsel2 clk data data low data low high high low y2 vpwr 0 omber12t__dmux4_1
Xsel3 clk data data data low high low high low y3 vpwr 0 omber12t__dmux4_1
Cy0 y0 0 5f
Cy1 y1 0 5f
Cy2 y2 0 5f
Cy3 y3 0 5f

.control
set num_threads=1

* The D edges move DYN by microvolts, below what the long run's steps resolve, so the first
* 5 ns of evaluation run apart with 5 ps steps and the long run is read from 7 ns on.
* Vectors made before the first analysis live in the const plot and survive both runs.
let droop_pct = 0
let y_peak_pct = 0
let dyn_least = 0
let y_most = 0
let droop_here = 0
let y_here = 0
let window_start = 2n
let window_end = 7n
let covered = 0
foreach run 1 2
  if $run eq 1
    tran 1p 7n 0 5p
  else
    tran 1n 10.002u 0 20n
    let covered = time[length(time) - 1]
  end
  let supply = vecmax(v(vpwr))
  let in_window = (time ge window_start) * (time le window_end)

  * droop of DYN below the supply and rise of Y, for each select
  foreach select 0 1 2 3
    let dyn_least = vecmin(v(xsel{$select}.dyn) + 10 * (1 - in_window))
    let y_most = vecmax(v(y{$select}) * in_window)
    let droop_here = 100 * (supply - dyn_least) / supply
    let y_here = 100 * y_most / supply
    echo "run $run, select $select: DYN down to $&dyn_least V, droop $&droop_here %, Y up to $&y_most V"
    if droop_here gt droop_pct
      let droop_pct = droop_here
    end
    if y_here gt y_peak_pct
      let y_peak_pct = y_here
    end
  end
  let window_start = 7n
  let window_end = 10.002u
end

* a run that stops short of 10 us prints no figure
if covered ge 10.002u - 1p
  echo "dmux4_droop_pct = $&droop_pct"
  echo "dmux4_y_peak_pct = $&y_peak_pct"
else
  echo "the run ends before 10 us of evaluation"
end
.endc

.end

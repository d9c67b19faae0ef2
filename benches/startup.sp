* startup bench: two omber12t__dmux4_1 in a loop from power-up

* The supply ramps from 0 over 1 us, and each latch output follows it. In each pair each Y
* drives the other cell's D0 and the unused D inputs are low. From 1.6 us CLK toggles with
* a period of 4 ns, low first.
Vsupply supply 0 pwl(0 0 1u {vdd})
Vlow low 0 0
Vtoggle toggle 0 pulse({vdd} 0 1.6u 50p 50p 1.95n 4n)

* A configuration that is still random can leave a loop with both dynamic nodes low and
* both Y high. To start every corner from that state, cell a reads D3 until 1.3 us, and
* D3 is pulsed high while CLK is held. Cell a then reads D0, which closes the loop.
Vkick kick 0 pwl(0 0 1.1u 0 1.101u {vdd} 1.2u {vdd} 1.201u 0)
Vclose close 0 pwl(0 1 1.3u 1 1.301u 0)

* Held pair, started as the fabric must be: CLK follows the supply until 1.6 us, and cell
* a's select latch is written at 1.5 us, which moves it to D1, tied low, and breaks the loop
Vheld supply held_vpwr 0
Vheld_write held_write 0 pwl(0 0 1.5u 0 1.501u 1)
Bheld_clk held_clk 0 v = min(v(supply), v(toggle))
Bheld_s0 held_s0 0 v = v(supply) * max(v(close), v(held_write))
Bheld_s0_n held_s0_n 0 v = v(supply) - v(held_s0)
Bheld_s1 held_s1 0 v = v(supply) * v(close)
Bheld_s1_n held_s1_n 0 v = v(supply) - v(held_s1)
Xheld_a held_clk held_yb low low kick held_s0 held_s0_n held_s1 held_s1_n held_ya held_vpwr 0
+ omber12t__dmux4_1
Xheld_b held_clk held_ya low low low low held_vpwr low held_vpwr held_yb held_vpwr 0 omber12t__dmux4_1
Cheld_ya held_ya 0 5f
Cheld_yb held_yb 0 5f

* Pair held and started the same way but released with the loop still closed, which the
* rule prevents
Vclosed supply closed_vpwr 0
Bclosed_s0 closed_s0 0 v = v(supply) * v(close)
Bclosed_s0_n closed_s0_n 0 v = v(supply) - v(closed_s0)
Xclosed_a held_clk closed_yb low low kick closed_s0 closed_s0_n closed_s0 closed_s0_n closed_ya closed_vpwr 0
+ omber12t__dmux4_1
Xclosed_b held_clk closed_ya low low low low closed_vpwr low closed_vpwr closed_yb closed_vpwr 0
+ omber12t__dmux4_1
Cclosed_ya closed_ya 0 5f
Cclosed_yb closed_yb 0 5f

* Pair with CLK low from power-up and the loop closed from the start, which the rule
* prevents as well
Vlow_start supply low_start_vpwr 0
Blow_start_clk low_start_clk 0 v = time < 1.601u ? 0 : v(toggle)
Xlow_start_a low_start_clk low_start_yb low low low low low_start_vpwr low low_start_vpwr low_start_ya
+ low_start_vpwr 0 omber12t__dmux4_1
Xlow_start_b low_start_clk low_start_ya low low low low low_start_vpwr low low_start_vpwr low_start_yb
+ low_start_vpwr 0 omber12t__dmux4_1
Clow_start_ya low_start_ya 0 5f
Clow_start_yb low_start_yb 0 5f

.control
set num_threads=1
tran 0.1n 1.6095u 0 1n
linearize v(supply) v(held_ya) v(held_yb) v(low_start_ya) v(low_start_yb) v(closed_ya) v(closed_yb)
+ i(vlow_start) i(vclosed)
let covered = length(time)

* Held pair: both Y high just before CLK is released, which shows that the loop closed at
* power-up, then both low at the end of every phase after the release. Right values are
* counted, so that a check past the end of a short run counts as wrong.
compose held_times values 1.59u 1.6019u 1.6039u 1.6059u 1.6079u
compose held_high values 1 0 0 0 0
let right = 0
let i = 0
while i lt length(held_times)
  let time_checked = held_times[i]
  let want_high = held_high[i]
  let k = floor(time_checked / 0.1n + 0.5)
  if k lt covered
    let rail = v(supply)[k]
    let y_a = v(held_ya)[k]
    let y_b = v(held_yb)[k]
    if want_high eq 1
      let right_here = (y_a ge 0.9 * rail) + (y_b ge 0.9 * rail)
    else
      let right_here = (y_a le 0.1 * rail) + (y_b le 0.1 * rail)
    end
    echo "held pair at $&time_checked s: Y of a $&y_a V, Y of b $&y_b V, right $&right_here of 2"
    let right = right + right_here
  else
    echo "held pair at $&time_checked s: past the end of the run"
  end
  let i = i + 1
end
let dmux4_loop_errors = 2 * length(held_times) - right
echo "dmux4_loop_errors = $&dmux4_loop_errors"

* The two pairs the rule prevents: Y left high at the end of the first low phase after
* 1.6 us, and the mean supply current of the pair while CLK is low, in uA
let k = floor(1.6019u / 0.1n + 0.5)
if k lt covered
  let rail = v(supply)[k]
  let low_start_stuck = (v(low_start_ya)[k] gt 0.1 * rail) + (v(low_start_yb)[k] gt 0.1 * rail)
  let closed_stuck = (v(closed_ya)[k] gt 0.1 * rail) + (v(closed_yb)[k] gt 0.1 * rail)
  let low_start_window = (time ge 1.58u) * (time lt 1.59u)
  let closed_window = (time ge 1.601u) * (time lt 1.602u)
  let low_start_fight_ua = mean(i(vlow_start) * low_start_window) / mean(low_start_window) / 1u
  let closed_fight_ua = mean(i(vclosed) * closed_window) / mean(closed_window) / 1u
  echo "dmux4_low_start_stuck = $&low_start_stuck"
  echo "dmux4_low_start_fight_ua = $&low_start_fight_ua"
  echo "dmux4_closed_release_stuck = $&closed_stuck"
  echo "dmux4_closed_release_fight_ua = $&closed_fight_ua"
end
.endc

.end

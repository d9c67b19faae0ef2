* glut4 testbench: every address for six M patterns, tt, 1.8 V, on tests/cases/generator/glut4.sp

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param drive = 1
.param vdd = 1.8
.param period = 4n
.param edge = 50p
.temp 25
.include glut4.sp

* supply
Vpwr vpwr 0 {vdd}

* cell under test, 5 fF on Y
Xlut clk a b c d m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 y vpwr 0 glut4
Cy y 0 5f

* CLK is low for the first half of each 4 ns cycle
Vclk clk 0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})

* Addresses count up by one each cycle, A first. They change 1 ns into the low phase,
* so they are stable from a setup time before CLK rises to a hold time after it falls.
Va a 0 pulse(0 {vdd} {1n + period} {edge} {edge} {period - edge} {2 * period})
Vb b 0 pulse(0 {vdd} {1n + 2 * period} {edge} {edge} {2 * period - edge} {4 * period})
Vc c 0 pulse(0 {vdd} {1n + 4 * period} {edge} {edge} {4 * period - edge} {8 * period})
Vd d 0 pulse(0 {vdd} {1n + 8 * period} {edge} {edge} {8 * period - edge} {16 * period})

* M patterns, one block of 16 cycles each: all zeros, all ones, one-hot M6, its complement,
* one-hot M9, its complement. Every M but M6 and M9 reads 0, 1, 0, 1, 0, 1.
Vm0 m0 0 pulse(0 {vdd} {1n + 16 * period} {edge} {edge} {16 * period - edge} {32 * period})
Vm1 m1 0 pulse(0 {vdd} {1n + 16 * period} {edge} {edge} {16 * period - edge} {32 * period})
Vm2 m2 0 pulse(0 {vdd} {1n + 16 * period} {edge} {edge} {16 * period - edge} {32 * period})
Vm3 m3 0 pulse(0 {vdd} {1n + 16 * period} {edge} {edge} {16 * period - edge} {32 * period})
Vm4 m4 0 pulse(0 {vdd} {1n + 16 * period} {edge} {edge} {16 * period - edge} {32 * period})
Vm5 m5 0 pulse(0 {vdd} {1n + 16 * period} {edge} {edge} {16 * period - edge} {32 * period})
Vm6 m6 0 pwl(0 0 65n 0 65.05n {vdd} 193n {vdd} 193.05n 0 321n 0 321.05n {vdd})
Vm7 m7 0 pulse(0 {vdd} {1n + 16 * period} {edge} {edge} {16 * period - edge} {32 * period})
Vm8 m8 0 pulse(0 {vdd} {1n + 16 * period} {edge} {edge} {16 * period - edge} {32 * period})
Vm9 m9 0 pwl(0 0 65n 0 65.05n {vdd} 129n {vdd} 129.05n 0 193n 0 193.05n {vdd} 321n {vdd} 321.05n 0)
Vm10 m10 0 pulse(0 {vdd} {1n + 16 * period} {edge} {edge} {16 * period - edge} {32 * period})
Vm11 m11 0 pulse(0 {vdd} {1n + 16 * period} {edge} {edge} {16 * period - edge} {32 * period})
Vm12 m12 0 pulse(0 {vdd} {1n + 16 * period} {edge} {edge} {16 * period - edge} {32 * period})
Vm13 m13 0 pulse(0 {vdd} {1n + 16 * period} {edge} {edge} {16 * period - edge} {32 * period})
Vm14 m14 0 pulse(0 {vdd} {1n + 16 * period} {edge} {edge} {16 * period - edge} {32 * period})
Vm15 m15 0 pulse(0 {vdd} {1n + 16 * period} {edge} {edge} {16 * period - edge} {32 * period})

.control
set num_threads=1
tran 10p 385n
linearize v(vpwr) v(y)

* Y is read 0.1 ns before each CLK edge: at the end of evaluation it must be M[address],
* at the end of precharge it must be low. Both count as right within 10% of the rail.
let cycles = 96
let covered = length(v(y))
let right = 0
let k = 0
while k lt cycles
  let block = floor(k / 16)
  let address = k - 16 * block

  * blocks 0 and 1 read their own parity, later even blocks are one-hot and odd ones its complement
  let odd = block - 2 * floor(block / 2)
  let hot = 6 + 3 * (block ge 4)
  let match = (block ge 2) * (address eq hot)
  let expected = match + odd - 2 * match * odd

  let precharge_index = floor((k * 4n + 1.9n) / 10p + 0.5)
  let evaluate_index = floor((k * 4n + 3.9n) / 10p + 0.5)
  if evaluate_index lt covered
    let rail = v(vpwr)[evaluate_index]
    let y_precharge = v(y)[precharge_index]
    let y_evaluate = v(y)[evaluate_index]
    let right_here = (y_precharge le 0.1 * rail)
    if expected eq 1
      let right_here = right_here + (y_evaluate ge 0.9 * rail)
    else
      let right_here = right_here + (y_evaluate le 0.1 * rail)
    end
    echo "cycle $&k block $&block address $&address: M $&expected, Y $&y_evaluate V evaluated, $&y_precharge V precharged, right $&right_here of 2"
    let right = right + right_here
  else
    echo "cycle $&k: past the end of the run"
  end
  let k = k + 1
end
let glut4_errors = 2 * cycles - right
echo "glut4_errors = $&glut4_errors"
.endc

.end

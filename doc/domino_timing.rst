Domino timing
=============

A ``dmux4`` precharges only after its selected D input has fallen, and that D
is the Y of the stage before, so in a chain the precharge ripples from stage to
stage while CLK is low. The Liberty describes this with a pair of CLK to Y
arcs (``rising_edge`` and ``falling_edge``), falling D to Y arcs measured with
D falling at the CLK edge, a setup of D falling before CLK rises and a minimum
CLK low pulse. The setups and the pulse are published with the ``settled CLK
rise`` criterion ("Characterisation", section "Domino cells"). signoff
simulates none of the constraints of a cell with its own ``vectors`` and never
moves a select while CLK is high, so three checks of our own stand in: the
``setup_hold`` bench, the second simulation of the select arcs in ``make
check-figures`` ("Characterisation", section "Second simulations") and OpenSTA
on a chain of four cells against ngspice (``tests/chain_cases.sh``).

Setup and low pulse
-------------------

``benches/setup_hold.sp`` reads the tt Liberty's values from
``build/benches/dmux4_constraints.spice``, which ``make bench-values`` writes
from the committed Liberty, so the bench never holds a copy of them. It drives
eight cells, one for each D pin in two patterns, with 50 ps ramps and 0.5 fF on
Y, as the characteriser does:

- setup: the selected D rises in an evaluation, is still high as CLK falls, and
  falls its setup time before CLK rises again;
- pulse: the selected D falls with CLK, and CLK rises again after the pulse
  width.

A read is right when Y stays within 10% of VDD of VGND from the 50% point of
the CLK rise until CLK falls again. That is the characteriser's settled
criterion, judged here with time steps of the bench's own. The bench counts
the wrong reads at the Liberty values, the right reads 30% short of them, and
then searches for the least working setup of each pin and the least pulse. The
two counts are binding rows at tt, the only corner with a Liberty. The least
values are printed at every corner and at sf, 1.60 V, -40 C, where the
precharge pfet is slowest.

These are the figures of ``signoff run signoff/omber12t.toml --only spec -j 2``
at commit ``abe5859``, on the 15-site cell as ``signoff extract`` extracted it
at that commit. The Liberty gives setups of 125, 125, 124 and 124 ps for D0 to
D3 and a low pulse of 201 ps.

.. list-table::
   :header-rows: 1
   :widths: 24 13 13 13 13 12 12

   * - Corner
     - Setup, wrong at the value
     - Setup, right 30% short
     - Pulse, wrong at the value
     - Pulse, right 30% short
     - Least setup (ps)
     - Least pulse (ps)
   * - tt, 1.80 V, 25 C
     - 0
     - 0
     - 0
     - 0
     - 119.9
     - 191.7
   * - ss, 1.60 V, 100 C
     - 4
     - 0
     - 4
     - 0
     - 200.0
     - 310.3
   * - ff, 1.95 V, -40 C
     - 0
     - 4
     - 0
     - 4
     - 86.9
     - 139.5
   * - sf, 1.95 V, 125 C
     - 0
     - 0
     - 0
     - 0
     - 114.3
     - 182.0
   * - fs, 1.60 V, -40 C
     - 4
     - 0
     - 4
     - 0
     - 127.7
     - 213.8
   * - sf, 1.60 V, -40 C
     - 4
     - 0
     - 4
     - 0
     - 245.4
     - 318.3

At tt every read is right at the Liberty values and wrong 30% short of them,
so the four rows are met. The least setups are 119.6, 119.9, 117.7 and
118.7 ps for D0 to D3, 4.1 to 5.1% below the published values, and the least
pulse is 191.7 ps, 4.7% below 201 ps. At the values Y stays below 105 mV after
the setups and below 69 mV after the pulse, where 180 mV is allowed. 30% short
(87.5 or 86.8 ps of setup, 140.7 ps of pulse) Y peaks at 1.11 to 1.15 V after
the setups and at 1.65 to 1.69 V after the pulse, from the CLK rise on.

Only tt has a Liberty, and the tt values are not safe at three of the bench's
points: ss at 1.60 V and 100 C, fs at 1.60 V and -40 C, and sf at 1.60 V and
-40 C. There every pin reads wrong at its tt setup and every select at the tt
pulse, and the cell needs up to 245.4 ps of setup and 318.3 ps of low pulse.
At ff and at sf at 1.95 V and 125 C the tt values read right. At ff the reads
30% short are still right as well, because the least values there (86.9 and
139.5 ps) lie below the shortened ones.

Chain in OpenSTA
----------------

``tests/cases/chain/dmux4_chain.v`` chains four cells on select 0, each Y
driving the next D0. ``scripts/chain_timing.py`` writes the SDC for a given
CLK low phase (2 ns high, 60 ps slews on CLK and the first D, which falls with
CLK, 3 fF of wire on Y1 to Y3 and 5 fF on the last Y) and runs
``tests/chain_sta.tcl`` with ``sta``. ``tests/figures/chain_dmux4.sp`` runs the
same chain in ngspice at tt on the extracted netlist. It gives the fall arrival
of each Y after the CLK fall, and the least low phase after which the last Y
stays within 10% of VDD of VGND from the 50% point of the next CLK rise to the
end of that evaluation.

The CLK to Y edge arcs make OpenSTA treat each dmux4 like a register. The
clock network ends at every CLK pin, and Y is data launched by CLK, so every D0
gets a setup check against the next CLK rise and every CLK pin a
``min_pulse_width`` check of its low phase. The falling arrival at a D0 is the
later of two paths: the CLK to Y fall arc of the stage before, and the path
from the first D through the D to Y fall arcs of every stage between. The first
D falls with CLK, so the D path is the later one at every stage. Stage 1's Y
falls 196.3 ps after CLK through its D0 arc, and 170.2 ps after it through its
``falling_edge`` arc alone (``report_checks -from stage_1/CLK`` on the same
design and the SDC of a 2 ns low phase, at commit ``abe5859``). The full report
(``-format full_clock_expanded``) shows the ripple stage by stage from the
first D, with each stage named as an edge-triggered flip-flop, and
``report_check_types -min_pulse_width`` lists the low pulse at all four CLK
pins.

These figures come from ``bash tests/chain_cases.sh`` at commit ``abe5859``, on
the 15-site cell as ``signoff extract`` extracted it at that commit:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Fall arrival after the CLK fall
     - OpenSTA (ps)
     - ngspice (ps)
   * - stage 1 Y
     - 196.3
     - 198.0
   * - stage 2 Y
     - 392.1
     - 318.5
   * - stage 3 Y
     - 588.0
     - 438.1
   * - stage 4 Y
     - 790.3
     - 562.6

OpenSTA's last arrival is 1.405 times ngspice's. The check allows 0.9 to 1.5
times, which catches a chain timed at twice or half its real ripple, and a
timing in which each Y follows only its own CLK fall (170.2 ps at stage 1). The
first stage agrees within 1%. Each later stage takes 196 to 202 ps in OpenSTA
against 120 to 125 ps in ngspice, because the D to Y fall arc is measured with
D falling at the CLK edge, where the precharge pfet only starts to turn on,
while in a chain the D of a later stage falls 198 ps or more after CLK and the
pfet is already on (design review row 19).

ngspice needs a low phase of 609.9 ps. OpenSTA reports a violation below
713 ps (the last D arrives 588.0 ps after the CLK fall and needs 125 ps of
setup), so it is on the safe side by 103 ps. The check runs OpenSTA 30% short
of the ngspice figure (426.9 ps), where two of the four setup checks are
violated with a worst slack of -286.1 ps at stage 4, and 30% over it
(792.9 ps), where all four setup checks are met with at least 79.9 ps of slack
and all four pulse checks with 591.9 ps. The case ``pulse_short`` runs a low
phase 30% short of the Liberty's 201 ps (140.7 ps), and all four pulse checks
must be violated there. They are, by 60.3 ps each, and three of the four setup
checks with them. A log that is missing, garbled or whose summary disagrees
with its full report fails, as do a missing and a garbled Liberty.

In the tile, ``make tile-sta`` at commit ``abe5859`` times all 8 D pins of its
two dmux4 and checks the low pulse at both CLK pins, with 1.027 ns of slack in
the 1.25 ns low phase of the tile's clock constraint.

Domino timing
=============

A ``dmux4`` precharges only after its selected D input has fallen, and that D
is the Y of the stage before, so in a chain the precharge ripples from stage to
stage while CLK is low. The Liberty describes this with a falling CLK to Y arc,
falling D to Y arcs measured with D falling at the CLK edge, a setup of D
falling before CLK rises and a minimum CLK low pulse. signoff simulates none of
the constraints of a cell with its own ``vectors`` and never moves a select
while CLK is high, so three checks of our own stand in: the ``setup_hold``
bench, the second simulation of the select arcs in ``make check-figures``
(described in ``doc/characterisation.rst``) and OpenSTA on a chain of four
cells against ngspice (``tests/chain_cases.sh``).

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
the CLK rise until CLK falls again. The bench counts the wrong reads at the
Liberty values, the right reads 30% short of them, and then searches for the
least working setup of each pin and the least pulse. The two counts are
binding rows at tt, the only corner with a Liberty. The least values are
printed at every corner and at sf, 1.60 V, -40 C, where the precharge pfet is
slowest.

These are the figures of ``signoff sim signoff/omber12t.toml setup_hold`` at
commit ``1c8eeaa``, on the cell as extracted at commit ``1af93ca``. The Liberty
gives setups of 105, 105, 103 and 104 ps for D0 to D3 and a low pulse of
172 ps.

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
     - 4
     - 0
     - 4
     - 0
     - 119.4
     - 188.5
   * - ss, 1.60 V, 100 C
     - 4
     - 0
     - 4
     - 0
     - 170.4
     - 278.9
   * - ff, 1.95 V, -40 C
     - 0
     - 0
     - 0
     - 0
     - 101.3
     - 148.7
   * - sf, 1.95 V, 125 C
     - 0
     - 0
     - 0
     - 0
     - 103.0
     - 168.2
   * - fs, 1.60 V, -40 C
     - 4
     - 0
     - 4
     - 0
     - 143.8
     - 226.1
   * - sf, 1.60 V, -40 C
     - 4
     - 0
     - 4
     - 0
     - 225.1
     - 293.5

At tt the least setups are 119.4, 119.4, 117.2 and 117.4 ps for D0 to D3, so
every pin reads wrong at its Liberty value, and so does every select at the
Liberty pulse. The values meet the characteriser's criterion, which holds
Y's delay within 1% of its value with a long setup or pulse, but Y is still
falling as CLK rises: 0.58 to 0.61 V at the setup values and 0.58 to 0.69 V
at the pulse width. With this bench's criterion, a Y that is still high when
the next stage evaluates is a wrong read. 30% short of the values every read
is wrong at every corner. The tt values are not safe at ss, at fs at 1.60 V
and -40 C, or at sf at 1.60 V and -40 C.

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

OpenSTA treats CLK as a clock through the combinational CLK to Y arc, so every
Y and every later D0 is part of the clock network. The falling arrival at each
D0 is the CLK fall plus the CLK to Y fall arc of stage 1 and the D to Y fall
arcs of the stages between, and the setup check of each D0 against the next
CLK rise uses that arrival as a clock used as data. The full report
(``-format full_clock_expanded``) shows the ripple stage by stage, so OpenSTA
does time it. The ``min_pulse_width`` of CLK is never checked, because
OpenSTA checks pulse widths only where a clock network ends, and the clock
goes on from each CLK pin to Y. ``report_check_types -min_pulse_width`` lists
nothing for the chain.

These figures come from ``tests/chain_cases.sh`` at commit ``d09d27d``:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Fall arrival after the CLK fall
     - OpenSTA (ps)
     - ngspice (ps)
   * - stage 1 Y
     - 193.5
     - 195.2
   * - stage 2 Y
     - 386.6
     - 315.7
   * - stage 3 Y
     - 579.7
     - 435.2
   * - stage 4 Y
     - 778.8
     - 559.3

OpenSTA's last arrival is 1.39 times ngspice's. The check allows 0.9 to 1.5
times, which catches a chain timed at twice or half its real ripple, and a
report that stops at the CLK to Y arc of the last stage. The first stage
agrees within 1%. Each D stage takes 193 ps in OpenSTA against 120 ps in
ngspice, because the D to Y fall arc is measured with D falling at the CLK
edge, where the precharge pfet only starts to turn on, while in a chain D
falls 120 to 195 ps after CLK and the pfet is already on (design review row
19).

ngspice needs a low phase of 605.0 ps. OpenSTA reports a violation below
685 ps (the last D arrives 579.7 ps after the CLK fall and needs 105 ps of
setup), so it is on the safe side by 80 ps. The check runs OpenSTA 30% short
of the ngspice figure (423.5 ps), where two of the four setup checks are
violated with a worst slack of -261.2 ps at stage 4, and 30% over it
(786.5 ps), where all are met with 101.8 ps of slack. A log that is missing,
garbled or whose summary disagrees with its full report fails, as do a
missing and a garbled Liberty.

A copy of the Liberty in which the CLK to Y arc is split into a
``rising_edge`` and a ``falling_edge`` arc, made only for this comparison,
gives the same arrivals and setup slacks, because the D to Y arcs carry the
ripple either way, but its Y outputs are data and its CLK pins end the clock
network. OpenSTA then checks the 172 ps low pulse at all four CLK pins, met at
both phases above and violated at all four with a 150 ps phase.

Characterisation
================

``omber-char`` turns the extracted netlist of each cell into Liberty. For every
cell and corner it writes one ngspice deck, in which a ``.control`` block walks
through every measurement point of the cell, and runs it with ``ngspice -b``
and one thread in its own folder ``build/char/CORNER/CELL/``. Loading the
kit's models is the slow part of an ngspice start, so one process serves a
whole cell. ``--jobs N`` runs that many cells at once. The deck prints one line
per point, which ``omber-char`` reads back, turns into tables and writes to
``build/lib/omber12t__tt_025C_1v80.lib``. ``make lib`` does both steps after
``signoff extract``, and ``make lib-update`` copies the result into ``lib/``,
where signoff's ``rebuilt`` check compares it with the next build.

The corner name is the process alone or the process with a tag (``tt``,
``tt_hot``), and the process is one of the kit's tt, ss, ff, sf and fs, so a
Liberty file named by its process is never written under another corner's
name. The supply must be above 0 V and the temperature above -273.15 C. Cell,
corner and library names become folder and file names, so they may hold only
letters, digits and underscores, and ``omber-char`` clears no run folder that
leads outside ``--work``. Each ``char:`` line is printed as that cell's run
ends. ``omber-char --help`` lists the options with their defaults.

The decks include the kit's ``libs.tech/combined`` models at the requested
process, exactly as signoff's own decks do, and simulate
``build/extracted/CELL.spice``. They use gear integration with signoff's
tolerances and a tighter ``abstol``.

Conventions
-----------

The thresholds are those of the kit's hd library, so that figures compare
directly with it.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - Delay
     - input 50% to output 50%
   * - Slew
     - 20% to 80%; the input is a straight full-swing ramp lasting slew / 0.6
   * - Load
     - the index load on every output of the cell, not only the measured one
   * - Energy (pJ)
     - drawn from VPWR over a window that holds the whole transition, less
       the leakage over the window, less C VDD\ :sup:`2` for each output
       load that rises
   * - Pin capacitance
     - charge from the pin's source from the start of a 40 ps input ramp
       until the cell has settled, over VDD
   * - Leakage (nW)
     - the power of every source, VPWR and the input drivers, averaged over
       the last 5 ns of a 20 ns hold at a gmin of 1e-15 S;
       ``cell_leakage_power`` is the mean of the named states
   * - Setup, hold
     - 0.5 fF on every output; the latch's are 5 x 5 tables over the slews
       of GATE (``index_1``) and D (``index_2``), the dmux4's single values
       at 50 ps slews on both pins
   * - Minimum pulse width
     - a single value at 50 ps slews and 0.5 fF on every output, from 50% of
       the pulse's first edge to 50% of its second

Data and clock pins use 5 slews (0.01 to 1 ns) by 5 loads (0.5 to 40 fF).
Configuration pins will use 3 by 3. Every measured edge starts from a settled
state: the vectors before it are each held for 1.5 ns plus 60 ns/pF of load.
Where a table has several side states, for example two ways to reach the same
edge, each point holds the largest value of them.

Every delay and transition must grow with the load, and every transition with
the input slew. The latch's buffered outputs have slews that barely depend on
the input slew, and there ngspice gives steps down of 0.02 to 0.8 ps, so a step
down of up to 0.5 ps or 1% of the value is taken as noise. A larger one stops
the run.

Cell descriptions
-----------------

Each cell has a short description in ``char/CELL.char``. A line starts with a
keyword, and ``#`` starts a comment. Vector lists are separated by ``|``. The
first vector sets every input and is the DC state at time zero, and each later
vector changes some inputs. The last vector of a ``delay``, ``power`` or
``capacitance`` line changes the measured pin alone. Here is the inverter:

.. code-block:: text

   cell omber12t__inv_1
   pin A input data
   pin Y output !A
   arc A Y negative_unate combinational
   delay A Y rise : A=1 | A=0
   delay A Y fall : A=0 | A=1
   capacitance A rise : A=0 | A=1
   capacitance A fall : A=1 | A=0
   leakage A : A=1
   leakage !A : A=0

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Line
     - Meaning
   * - ``pin NAME input GRID``
     - an input on the ``data``, ``clock`` or ``config`` grid; ``clock``
       pins get ``clock : true``
   * - ``pin NAME output FUNCTION``
     - an output with its Liberty function
   * - ``latch STATE STATE_N DATA ENABLE``
     - a latch group, transparent while ENABLE = 1
   * - ``arc RELATED OUTPUT SENSE TYPE [EDGE]``
     - a timing group; with ``rise`` or ``fall`` it holds that output edge
       alone
   * - ``delay RELATED OUTPUT EDGE : VECTORS``
     - one side state of one output edge of an arc; other pins may change
       with RELATED in the last vector and share its ramp
   * - ``power PIN EDGE : VECTORS``
     - input-pin energy of an edge that switches no output
   * - ``capacitance PIN EDGE : VECTORS``
     - pin capacitance in one state; the largest state is published
   * - ``leakage WHEN : VECTORS``
     - a named leakage state
   * - ``setup PIN RELATED EDGE [only] [tables] : VECTORS``, ``hold ...``
     - a constraint; the last two vectors are the timed pair; ``tables``
       measures it at every pair of slews of the two pins' grids; ``only`` leaves
       the other edge of PIN unconstrained
   * - ``pulse PIN high|low : VECTORS``
     - a minimum pulse width; the last two vectors start and end the pulse,
       and other pins may change with PIN as it starts

``omber-char`` evaluates the functions and the latch along every vector list
and rejects a list whose last vector does not give the stated edge, a power
line that switches an output, a leakage list that does not reach its state,
a latch that closes in the vector that changes its data, and a pulse that
is not ended by the last vector or writes no new value.

Domino cells
------------

A footerless domino input is low while CLK is low, rises at most once while
CLK is high, and falls with the CLK fall. The dmux4 description follows that
rule. Every vector list starts in precharge, and the precharge arc (CLK to Y
fall) and the falling D arcs are measured with the selected D falling in the
same vector as CLK, which is how a chain of domino cells sees them. The
evaluation arcs are measured both with D rising together with CLK and with D
rising later, and the slower one is published (D with CLK, by 2.2 ps at the
middle of the D0 table at tt in ``make lib`` at 1af93ca). S0 and S1 have arcs
with a rise edge only, because moving a select during evaluation can discharge
the node but never restore it. signoff does not simulate those two arcs, since
no legal input sequence shows them, so ``scripts/check_figures.py`` runs them
again.

The setup of a D pin is that of D falling before CLK rises (``setup D0 CLK fall
only``). D rises during evaluation, which no constraint limits. The CLK low
pulse is measured with the selected D falling at its start, so it covers the
precharge of every internal node of the selected path.

Y of a dmux4 is the D of the next stage, so it must already be low when CLK
rises, or the next stage evaluates with its D partly on. The line ``settled CLK
rise`` adds that criterion to every setup against the CLK rise and to the low
pulse that CLK ends by rising: each output must stay within 10% of its rail
from the 50% point of that edge to the end of the run. The 1% push-out of Y's
delay alone let Y still sit at 0.58 to 0.69 V as CLK rose. The
``setup_hold`` bench judges the same criterion with time steps of its own and
needed up to 1.6% more than the boundary found here (119.9 against 118.0 ps),
so settled constraints are published 5% beyond their boundary, rounded to the
next picosecond. At tt that gives setups of 124 to 125 ps and a 201 ps low
pulse, against boundaries of 116.9 to 118.4 ps and 187.6 to 190.4 ps.

The leakage states with CLK high keep the unselected D inputs high. When the
dynamic node falls, an unselected branch that floats is pulled about 0.13 V
below VGND and stays there for microseconds, so its supply current never
settles within the hold, and the sum came out negative at tt. With the other
inputs high every internal node is tied to VGND. ngspice's default abstol of
1 pA is about the whole leakage of the cell with Y high (12.2 pW at tt in the
Liberty of 290a908), so
leakage runs use an abstol of 1e-15 A.

Setup and hold
--------------

A setup or hold value is found by bisection inside the deck after both ends
are checked. A step works when every output settles at the stored value and

* for setup, each output crosses 50% exactly once, never drops back by more
  than 10% of VDD after reaching 90% of its swing, and its delay from D is
  less than 1% longer than at the safe end (1% or more fails);
* for hold, no output moves more than 10% of VDD away from its rail.

A single value is measured with 50 ps slews on both pins, 14 halvings between
-0.5 and 0.5 ns. A ``tables`` constraint is measured at every pair of slews of
the two pins' grids, with the related pin's slew as ``index_1``. Its span is
0.5 ns plus both ramps, so that at the safe end the constrained ramp lies
wholly clear of the related one, and it gets one more halving for each
doubling of the span (15 to 17). Each step of a table starts its earlier ramp
0.2 ns after time zero, from the DC state of the first vector, and stops a
settle time after its later ramp, so steps near the boundary are short. The
latch's constraints are tables, because its pass gate's pfet follows GATE
through the cell's own inverter, and a slow GATE fall leaves the gate open
well past GATE's 50% point. The dmux4's are single values. The four latch
tables take 1,800 bisection steps, and the latch's characterisation took
247 s in the run below, against 50 s with single values.

The published value is the last working offset, moved to the safe side onto
the next whole picosecond and at least 0.5 ps past it. signoff then checks at
one grid point that the cell works 5% to the safe side and is disturbed 30% to
the unsafe side. Each run writes the measured boundaries beside the published
values to ``build/char/CORNER/CELL/constraints.txt``. The deck judges every
figure as it echoes it, to six digits, and ``omber-char`` judges the echoed
figures again, so the two agree on a step that lands within rounding of a
limit. These are boundaries and published values of ``make lib`` on the tree
of the commit that last changed this section, at tt on the extracted netlist,
with D at 40 ps.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - omber12t__cfglatch_1, GATE slew
     - 10 ps
     - 40 ps
     - 350 ps
     - 1 ns
   * - setup, D rise
     - 79.82 / 81
     - 89.45 / 90
     - 318.59 / 320
     - 845.20 / 846
   * - setup, D fall
     - 174.53 / 176
     - 188.21 / 189
     - 372.47 / 373
     - 855.49 / 856
   * - hold, D rise
     - -19.44 / -18
     - -21.80 / -21
     - 6.95 / 8
     - 79.64 / 81
   * - hold, D fall
     - -47.85 / -47
     - -58.33 / -57
     - -117.85 / -117
     - -139.96 / -139

With a slow GATE the setup grows to about the start of GATE's ramp, because
the 1% push-out is reached as soon as the falling GATE weakens the pass gate.
A slow D raises the setup and lowers the hold. At 1 ns on both pins the setups
are 1024 and 1153 ps and the holds -208 and -732 ps. The largest entry of each
table goes into the Verilog model, as the Cells document describes in its
section on the Verilog models. At 50 ps slews, in ``make lib`` at commit
``c1a1725``, the setup of D rising was set by the 1% push-out of Q_N and that
of D falling by the push-out of Q, and the hold of both edges by Q_N leaving
its rail. The failing steps of the bisections in that run's ``run.log`` showed
each of these.

Minimum pulse width
-------------------

The word line that writes a configuration bit is a GATE high pulse, so the
latch's Liberty gives a ``min_pulse_width`` on GATE. D is set a whole settle
time before the pulse, and the pulse is the only thing that moves. The deck
bisects the pulse width with the same loop as setup and hold, 14 halvings
between 1 ns and the shortest pulse whose 50 ps ramps still reach the rail
(83.3 ps). A step is judged as a setup is, with each output's delay taken
from 50% of the GATE rising edge and held against its delay with the 1 ns
pulse. As with setup, the run stops if the cell fails with the longest pulse
or still works with the shortest. There is one ``pulse`` line for each value
written, and the larger boundary is published as the ``rise_constraint`` of
the group, rounded as a setup is. signoff's arcs check then probes it like a
setup.

These figures come from the same ``make lib`` run at commit ``c1a1725``:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - omber12t__cfglatch_1
     - Boundary (ps)
     - Published (ps)
   * - GATE high pulse writing 1
     - 126.81
     - 209
   * - GATE high pulse writing 0
     - 207.54
     - 209

Writing 1 is limited by the 1% push-out of Q_N and writing 0 by that of Q,
the output that also sets the setup of D falling. At the published width the
GATE falling edge starts before Q has crossed 50%, because Q follows the
rising edge by 194 ps with the 1 ns pulse.

Checks on the results
---------------------

A figure that cannot be had stops the run with the cell, the measurement and
the point in the message. That covers ngspice missing or exiting with an
error, an output without the closing ``omber-char done`` line, a garbled line,
a failed ``meas`` (an empty figure), a NaN, an output that does not start at
the other rail, crosses 50% outside its window or has not settled when the
window ends, and a bisection that did not take all its steps. A delay or slew
that falls as the load grows, or a slew that falls as the input slew grows,
also stops the run. The outputs of the latch are buffered, so their slew
hardly depends on the input slew, and steps down of up to 0.5 ps or 1% are
taken as simulator noise.

Second simulations
------------------

signoff re-simulates every delay and slew table tightly, but it checks energy,
leakage and pin capacitance only within a factor of 1.35 and constraints only
by a pass and fail probe. Each of those figures is therefore also simulated by
a deck of a different form, which is tight enough to catch a factor of 2, a
swapped state or a swapped edge. ``make check-figures`` runs
``scripts/check_figures.py``. It reads the Liberty, runs the decks in
``tests/figures/`` on ``build/extracted/CELL.spice`` (two at a time, one
ngspice thread each, each in its own folder under ``build/figures/``), prints
one line per figure with both values and the allowed difference, and exits
non-zero on anything it cannot judge and on any miss that ``signoff/pending``
does not list. A listed miss is a row ``figures:FIGURE:NAME`` with its reason,
where NAME is the printed name with every run of other characters made one
underscore. The check also fails on a row under which nothing misses, so a row
goes once its figure is met.

.. list-table::
   :header-rows: 1
   :widths: 18 22 42 18

   * - Figure
     - Deck
     - Second simulation
     - Allowed
   * - Leakage of every named state
     - ``leakage_inv.sp``, ``leakage_cfglatch.sp``
     - ``.op`` with the state's inputs held, P = VDD x I(VPWR). The latch's
       held value is set by a nodeset on its storage node and read back from
       Q and Q_N.
     - 10%
   * - Inverter energy
     - ``energy_inv.sp``
     - One transient with a rising and a falling input at the middle slew and
       load of the grid. The supply charge of each half is compared with
       fall_power plus leakage, and with rise_power plus C_load VDD^2 plus
       leakage.
     - 10% each
   * - Latch D capacitance
     - ``pincap_cfglatch.sp``
     - AC at 10 MHz with GATE held low and then high,
       C = Im(I) / (2 pi f V), at 721 DC levels of D from 0 to VDD. The mean
       over the levels is the quasi-static charge over swing. It is compared
       in the state that the Liberty comment names, else in the larger one.
     - 15%
   * - Latch setup with Q_N at 10 fF
     - ``setup_cfglatch.sp``
     - Bisection of D rising and falling against the falling GATE, 12 steps
       between 0.5 ns and -0.3 ns, 50 ps slews on both pins, the light load
       on Q and 10 fF on Q_N. Compared with the light-load setup table
       interpolated at 50 ps on both pins.
     - 10% or 5 ps, the larger
   * - Latch capture with Q_N at 10 fF
     - ``setup_cfglatch.sp``
     - The same bisection judged on the stored value alone, once with the
       light load on Q_N and once with 10 fF. The two are compared with each
       other.
     - 2% or 1 ps, the larger
   * - Latch hold at three GATE slews
     - ``hold_cfglatch.sp``
     - Bisection of D rising and falling against the falling GATE, 14 steps
       from -0.5 ns to 0.5 ns past the end of GATE's ramp, GATE at 50 ps,
       0.6 ns and its max_transition, D at 50 ps, the light load on Q and
       Q_N. Compared with the hold table interpolated at each GATE slew.
     - 5% or 2 ps, the larger
   * - dmux4 select to Y
     - ``select_dmux4.sp``
     - In an evaluation, S0 (or S1) moves with its complement onto a high D
       at the middle slew and load of its table: S0 rising onto D1, falling
       onto D0, S1 rising onto D2 and falling onto D0. Y's delay and rising
       slew are compared with the arc's cell_rise and rise_transition, which
       hold for both select edges because the arc is non_unate.
     - 2% or 1 ps, the larger

signoff moves the dmux4 selects only while CLK is low, so it never simulates
the select arcs. The 2% is tighter than the 4.4% between the S0 and S1 delays,
so selects exchanged in the Liberty show as misses, as do a delay and a slew
table exchanged and a delay twice as long. Both select edges give the same
delay to within 0.2 ps, so the direction of the select cannot be told apart,
and does not need to be.

The leakage check also prints the spread of each cell's states. A swap of two
states shows only when they differ by more than the two tolerances together
(1.22 times), so the largest and the smallest state of each cell must differ
by more than that.

The setup deck uses the characteriser's pass criterion. Q and Q_N must each
cross 50% exactly once, an output that has come within 10% of its new rail
must not drop back by another 10% of VDD, and the D to output delay of each
output must not grow by more than 1% of its value at the long setup with the
light load. That allowance is held in picoseconds when Q_N carries 10 fF,
because 1% of Q_N's own, slower delay would widen it with the load under test. The deck also
returns D 1.5 ns after GATE has fallen, and the latch must still hold the new
value at the end. Design review row 16 asks for this run,
because Q and Q_N are buffered outside the storage loop, so the load on Q_N
should no longer set the setup.

The hold deck uses the characteriser's hold criterion. From before either
edge until the end of the run, neither output may move more than 10% of VDD
from its rail, and both must end at the stored value. The deck first checks
that the latch holds with D moving at the late end and is disturbed at the
early end, and the script refuses a bisection whose ends do not bracket the
boundary. The published value at a point is the table bilinearly
interpolated at the GATE and D slews, as OpenSTA reads it, or the scalar of
a single-valued constraint. A point outside the table's index fails the
check. The 0.6 ns slew is GATE falling in 1 ns from rail to rail, which lies
between grid points, so the run also tests the interpolation. D rising must
wait 32 ps and 76 ps after GATE's midpoint at 0.6 ns and 1 ns, far from the
-23 ps of a fast GATE, because the pass gate's pfet follows GATE only through
the cell's own inverter.

Near the switching point of the latch's inverters a few of the 10 MHz points
come out negative, because the high-gain node lags. They stay in the mean.
Runs of ``pincap_cfglatch.sp`` on the netlist extracted at commit ``a8c493d``
gave 9.513, 9.518 and 9.521 fF for GATE = 1 at 720, 1440 and 2880 levels, so
720 levels are within 0.1%.

Results
~~~~~~~

These lines come from ``make check-figures`` on the tree of the commit that
last changed this section, with the Liberty committed there. The first value
is the Liberty's, except for the capture rows, which compare the light-load
capture boundary with the loaded one. The decks take about 17 s on two
workers, of which the setup and hold decks take 14 s and 12 s.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 12 16

   * - Figure
     - First
     - Second
     - Allowed
     - Result
   * - leakage inv_1 A
     - 2.7111 pW
     - 2.7111 pW
     - 0.271 pW
     - ok
   * - leakage inv_1 !A
     - 0.20821 pW
     - 0.20821 pW
     - 0.0208 pW
     - ok
   * - leakage cfglatch_1 D&GATE&Q&!Q_N
     - 7.8215 pW
     - 7.8217 pW
     - 0.782 pW
     - ok
   * - leakage cfglatch_1 !D&!GATE&!Q&Q_N
     - 10.482 pW
     - 10.482 pW
     - 1.05 pW
     - ok
   * - leakage cfglatch_1 !D&GATE&!Q&Q_N
     - 7.8625 pW
     - 7.8624 pW
     - 0.786 pW
     - ok
   * - leakage cfglatch_1 D&!GATE&Q&!Q_N
     - 5.3474 pW
     - 5.3475 pW
     - 0.535 pW
     - ok
   * - leakage cfglatch_1 D&!GATE&!Q&Q_N
     - 7.9795 pW
     - 7.9797 pW
     - 0.798 pW
     - ok
   * - leakage cfglatch_1 !D&!GATE&Q&!Q_N
     - 7.9804 pW
     - 7.9804 pW
     - 0.798 pW
     - ok
   * - energy inv_1 Y fall at 120 ps, 6 fF (fall_power + leakage)
     - -0.87274 fJ
     - -0.8745 fJ
     - 0.0873 fJ
     - ok
   * - energy inv_1 Y rise at 120 ps, 6 fF (rise_power + C*VDD^2 + leakage)
     - 26.511 fJ
     - 26.527 fJ
     - 2.65 fJ
     - ok
   * - pincap cfglatch_1 D with GATE=1 (the larger state, no comment names one; GATE=0 gives 1.543 fF)
     - 9.1188 fF
     - 9.3347 fF
     - 1.37 fF
     - ok
   * - setup cfglatch_1 D rise setup, Q_N at 10 fF
     - 99.25 ps
     - 85.156 ps
     - 9.93 ps
     - miss, listed
   * - setup cfglatch_1 D fall setup, Q_N at 10 fF
     - 198.22 ps
     - 195.9 ps
     - 19.8 ps
     - ok
   * - capture cfglatch_1 D rise capture, Q_N at 10 fF against the light load
     - 42.578 ps
     - 40.82 ps
     - 1 ps
     - miss, listed
   * - capture cfglatch_1 D fall capture, Q_N at 10 fF against the light load
     - 84.766 ps
     - 83.203 ps
     - 1.7 ps
     - ok
   * - hold cfglatch_1 D rise hold, GATE slew 0.05 ns, D slew 0.05 ns
     - -22.516 ps
     - -23.331 ps
     - 2 ps
     - ok
   * - hold cfglatch_1 D rise hold, GATE slew 0.6 ns, D slew 0.05 ns
     - 32.865 ps
     - 32.471 ps
     - 2 ps
     - ok
   * - hold cfglatch_1 D rise hold, GATE slew 1 ns, D slew 0.05 ns
     - 77.25 ps
     - 75.846 ps
     - 3.86 ps
     - ok
   * - hold cfglatch_1 D fall hold, GATE slew 0.05 ns, D slew 0.05 ns
     - -64.281 ps
     - -65.648 ps
     - 3.21 ps
     - ok
   * - hold cfglatch_1 D fall hold, GATE slew 0.6 ns, D slew 0.05 ns
     - -129.55 ps
     - -135.25 ps
     - 6.48 ps
     - ok
   * - hold cfglatch_1 D fall hold, GATE slew 1 ns, D slew 0.05 ns
     - -142.63 ps
     - -142.09 ps
     - 7.13 ps
     - ok
   * - select dmux4_1 S0 rise onto D1 Y cell_rise at 120 ps, 6 fF
     - 173.37 ps
     - 173.3 ps
     - 3.47 ps
     - ok
   * - select dmux4_1 S0 rise onto D1 Y rise_transition at 120 ps, 6 fF
     - 71.15 ps
     - 71.041 ps
     - 1.42 ps
     - ok
   * - select dmux4_1 S0 fall onto D0 Y cell_rise at 120 ps, 6 fF
     - 173.37 ps
     - 173.34 ps
     - 3.47 ps
     - ok
   * - select dmux4_1 S0 fall onto D0 Y rise_transition at 120 ps, 6 fF
     - 71.15 ps
     - 70.949 ps
     - 1.42 ps
     - ok
   * - select dmux4_1 S1 rise onto D2 Y cell_rise at 120 ps, 6 fF
     - 165.56 ps
     - 165.5 ps
     - 3.31 ps
     - ok
   * - select dmux4_1 S1 rise onto D2 Y rise_transition at 120 ps, 6 fF
     - 70.86 ps
     - 70.74 ps
     - 1.42 ps
     - ok
   * - select dmux4_1 S1 fall onto D0 Y cell_rise at 120 ps, 6 fF
     - 165.56 ps
     - 165.04 ps
     - 3.31 ps
     - ok
   * - select dmux4_1 S1 fall onto D0 Y rise_transition at 120 ps, 6 fF
     - 70.86 ps
     - 70.951 ps
     - 1.42 ps
     - ok

The spread of the leakage states is 13 times for the inverter and 1.96 times
for the latch. A swap of the latch's largest and smallest state shows, but
four of its states lie within 2.1% of each other (7.82 to 7.98 pW) and could be
swapped unseen. Their values are nearly equal, so such a swap costs little.

Both the characteriser and the leakage decks run at a gmin of 1e-15 S.
ngspice's default of 1e-12 S added about 3.2 pW to each state of the inverter
and 15 to 23 pW to each state of the latch. signoff's arcs check prints both
figures for every state, and ours now match its 1e-15 S figures.

The D capacitance is counted until the cell has settled. Counted over the
40 ps input ramp alone it came to 4.345 fF, which is neither state, because
the latch's inner nodes go on charging through the transmission gate after
the ramp. signoff measured 9.295 fF with GATE high on the latch as it was
routed before the generator's negotiated router re-routed it.

A run of the setup deck with 0.5 fF on Q_N, made while the deck was written
on the latch as it was routed then, gave the characteriser's boundaries of that
latch (95.7 against 95.58 ps for D rising, 197.1 against 196.96 ps for D
falling), and a sweep of a copy of the deck in 12.5 ps
steps showed that Q_N's 1% push-out sets the light-load figure of D rising.
With 10 fF on Q_N the setup of D falling hardly moves, but that of D rising
drops to 85.2 ps, because the delay of a loaded Q_N depends less on how slowly
the storage node moves. The capture boundary, judged on the stored
value alone, moves too, by 1.8 ps for D rising and 1.6 ps for D falling,
because the Q_N inverter's gate sits on the storage node and couples it to
Q_N. Both moves make the setup shorter, so the published light-load values
stay on the safe side. The two misses are listed in ``signoff/pending``. On
the latch as it was routed before the negotiated router, these were 86.9 ps,
2.5 ps and 2.0 ps, and the falling capture missed as well.

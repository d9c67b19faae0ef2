Characterisation
================

The Liberty file ``lib/omber12t__tt_025C_1v80.lib`` is written by our
characteriser ``omber-char``. It simulates the netlist that
``signoff extract signoff/omber12t.toml`` writes to
``build/extracted/CELL.spice``, so the figures include the parasitics of the
drawn layout. Each cell runs in one ngspice process at each corner, with every
point of the cell in one ``.control`` loop, because loading the kit's models is
the slow part of a start. Only tt at 25 C and 1.80 V is characterised so far.
The decks include the kit's models from ``libs.tech/combined`` with the same
list that signoff uses.

Thresholds and grids
--------------------

We use the thresholds of the kit's hd library, so that our figures compare
directly with its cells. Delays run from the input's 50% point to the output's
50% point. A slew is the 20% to 80% time. The input is a straight full-swing
ramp whose 20% to 80% time is the index slew, so the whole ramp lasts the slew
divided by 0.6. Every output of a cell carries the index load of the point,
not only the output being measured.

Data and clock pins have tables of 5 slews by 5 loads, and configuration pins
3 by 3. The index values are in the Liberty's templates. Setup and hold are
single values.

Energy, leakage and capacitance
-------------------------------

The energy of an arc is the supply energy VDD times the integral of I(VPWR)
over a window that holds the whole transition, less the cell's leakage power
times the window, and less C_load times VDD squared for the edge that charges
the load. The tables are in pJ. Input pins also carry the energy of edges that
switch no output, for example GATE toggling while D equals the stored value.

Leakage is VDD times the mean supply current over the last part of a long
settled interval, for each named state. The inverter has the states A and !A,
and the latch the six states of D, GATE and the stored value that the kit lists
for ``sky130_fd_sc_hd__dlxbp_1``.

Pin capacitance is charge over swing: the charge that the pin's source delivers
during its ramp, divided by VDD. The latch's D is published in the transparent
state (GATE = 1), which is its largest value and the one the configuration bit
line drives.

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
non-zero on any miss or on anything it cannot judge.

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
       on Q and 10 fF on Q_N. Compared with the published light-load setup.
     - 10% or 5 ps, the larger

The leakage check also prints the spread of each cell's states. A swap of two
states shows only when they differ by more than the two tolerances together
(1.22 times), so the largest and the smallest state of each cell must differ
by more than that.

The setup deck uses the characteriser's pass criterion. The latch must hold
the new value after D has returned, Q and Q_N must each cross 50% exactly
once, an output that has come within 10% of its new rail must not drop back by
another 10% of VDD, and the D to output delay of each output must stay within
1% of its value at the long setup. Design review row 16 asks for this run,
because Q and Q_N are buffered outside the storage loop, so the load on Q_N
should no longer set the setup.

Near the switching point of the latch's inverters a few of the 10 MHz points
come out negative, because the high-gain node lags. They stay in the mean.
Runs of ``pincap_cfglatch.sp`` on the netlist extracted at commit ``a8c493d``
gave 9.513, 9.518 and 9.521 fF for GATE = 1 at 720, 1440 and 2880 levels, so
720 levels are within 0.1%.

Comparison with the kit's cells
===============================

We judge the library against the kit's hd cells of the same function. This
first part compares ``omber12t__inv_1`` with ``sky130_fd_sc_hd__inv_1`` and
``omber12t__cfglatch_1`` with ``sky130_fd_sc_hd__dlxbp_1`` at tt, 1.80 V and
25 C. The LUT read path against five ``sky130_fd_sc_hd__mux4_1`` follows with
the domino cells.

``scripts/kit_compare.py`` reads our Liberty file and the kit's and prints one
table for each pair of cells. It gives the area, the capacitance of every input
pin, the four delay and slew tables of every arc, the rise plus fall internal
energy of every arc, the leakage, and the setup and hold of the latch. Delay,
slew and energy are read at an input slew of 0.1 ns with loads of 2 fF and
10 fF, which lie inside the indices of both libraries. Each value is a bilinear
interpolation inside the table's own index. A point outside a table stops the
script with the table and the point in the message, so nothing is extrapolated.
Units are taken from each library's header (``time_unit``,
``capacitive_load_unit``, ``voltage_unit`` and ``leakage_power_unit``), and
energies are in the capacitance unit times the voltage unit squared. The
script also exits non-zero on a missing cell, pin, arc or table and on a file it
cannot parse. ``tests/test_kit_compare.py`` covers those cases and runs in
ctest as ``kit_compare``.

How the figures were made
-------------------------

The two columns do not come from the same method. Ours are from ``omber-char``
on the netlists that ``signoff extract`` writes from our Magic layouts,
simulated in ngspice with the kit's ``libs.tech/combined`` models (see
``doc/characterisation.rst``). The kit's are from its own characterisation of
its own cells, which we did not run. Both use 50% delays and 20% to 80% slews.

The energy tables follow different conventions, which is why the tables show
rise plus fall. Our rise and fall energies leave out C VDD\ :sup:`2` of the
load, and the energy of one input edge is written under every output that
switches, so the Q and Q_N rows of the latch hold the same figure. The kit's
inverter puts about half of C VDD\ :sup:`2` into its rise table and takes it
out of its fall table. For both inverters, rise plus fall hardly depends on
the load.

Our setup and hold are single values measured at 50 ps slews on D and GATE
with a 1% push-out criterion. The kit's are 3 by 3 tables over the GATE and D
slews, which the script reads at 0.05 ns on both pins. The kit's timing groups
give ``violation_delay_degrade_pct : 10``.

Results
-------

The tables were printed on the tree of the commit that last changed this
section, with the ``lib/omber12t__tt_025C_1v80.lib`` committed there, by:

.. code-block:: sh

   python3 scripts/kit_compare.py lib/omber12t__tt_025C_1v80.lib \
       $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
       --pair omber12t__inv_1=sky130_fd_sc_hd__inv_1 \
       --pair omber12t__cfglatch_1=sky130_fd_sc_hd__dlxbp_1

Every figure in the rest of this document is from that run unless it names
another source.

``omber12t__inv_1`` against ``sky130_fd_sc_hd__inv_1``:

===================================================  ====  ======  ======  ==========
Figure                                               Unit    Ours     Kit  Ours / kit
===================================================  ====  ======  ======  ==========
area                                                 um2   5.6304  3.7536        1.50
A capacitance                                        fF     2.565   2.302        1.11
A rise_capacitance                                   fF     2.565   2.390        1.07
A fall_capacitance                                   fF     2.564   2.214        1.16
A to Y combinational cell_rise, 0.1 ns, 2 fF         ps     77.09   63.18        1.22
A to Y combinational cell_rise, 0.1 ns, 10 fF        ps    138.32  113.86        1.21
A to Y combinational cell_fall, 0.1 ns, 2 fF         ps     41.83   42.68        0.98
A to Y combinational cell_fall, 0.1 ns, 10 fF        ps     77.26   80.56        0.96
A to Y combinational rise_transition, 0.1 ns, 2 fF   ps     46.48   40.15        1.16
A to Y combinational rise_transition, 0.1 ns, 10 fF  ps    122.89   94.23        1.30
A to Y combinational fall_transition, 0.1 ns, 2 fF   ps     30.21   29.33        1.03
A to Y combinational fall_transition, 0.1 ns, 10 fF  ps     58.50   58.11        1.01
A to Y rise + fall energy, 0.1 ns, 2 fF              fJ     5.969   5.096        1.17
A to Y rise + fall energy, 0.1 ns, 10 fF             fJ     6.525   5.494        1.19
cell_leakage_power                                   pW     1.460   5.327        0.27
mean of the leakage states                           pW     1.460   5.327        0.27
===================================================  ====  ======  ======  ==========

- leakage states: 2 in omber12t__inv_1, 2 in sky130_fd_sc_hd__inv_1

``omber12t__cfglatch_1`` against ``sky130_fd_sc_hd__dlxbp_1``:

===========================================================  ====  =======  =======  ==========
Figure                                                       Unit     Ours      Kit  Ours / kit
===========================================================  ====  =======  =======  ==========
area                                                         um2   24.3984  18.7680        1.30
D capacitance                                                fF      9.119    1.806        5.05
D rise_capacitance                                           fF      9.105    1.897        4.80
D fall_capacitance                                           fF      9.119    1.715        5.32
GATE capacitance                                             fF      4.506    1.756        2.57
GATE rise_capacitance                                        fF      4.494    1.833        2.45
GATE fall_capacitance                                        fF      4.506    1.679        2.68
D to Q combinational cell_rise, 0.1 ns, 2 fF                 ps     219.18   346.60        0.63
D to Q combinational cell_rise, 0.1 ns, 10 fF                ps     313.43   400.76        0.78
D to Q combinational cell_fall, 0.1 ns, 2 fF                 ps     215.90   260.92        0.83
D to Q combinational cell_fall, 0.1 ns, 10 fF                ps     268.33   297.60        0.90
D to Q combinational rise_transition, 0.1 ns, 2 fF           ps      58.88    38.18        1.54
D to Q combinational rise_transition, 0.1 ns, 10 fF          ps     189.38   108.41        1.75
D to Q combinational fall_transition, 0.1 ns, 2 fF           ps      39.01    27.67        1.41
D to Q combinational fall_transition, 0.1 ns, 10 fF          ps      89.86    63.21        1.42
D to Q_N combinational cell_rise, 0.1 ns, 2 fF               ps     128.89   315.70        0.41
D to Q_N combinational cell_rise, 0.1 ns, 10 fF              ps     226.90   366.34        0.62
D to Q_N combinational cell_fall, 0.1 ns, 2 fF               ps     121.83   394.20        0.31
D to Q_N combinational cell_fall, 0.1 ns, 10 fF              ps     181.79   427.44        0.43
D to Q_N combinational rise_transition, 0.1 ns, 2 fF         ps      56.57    32.35        1.75
D to Q_N combinational rise_transition, 0.1 ns, 10 fF        ps     190.73   100.77        1.89
D to Q_N combinational fall_transition, 0.1 ns, 2 fF         ps      43.80    23.75        1.84
D to Q_N combinational fall_transition, 0.1 ns, 10 fF        ps      99.89    57.34        1.74
GATE to Q rising_edge cell_rise, 0.1 ns, 2 fF                ps     259.69   331.12        0.78
GATE to Q rising_edge cell_rise, 0.1 ns, 10 fF               ps     354.02   385.43        0.92
GATE to Q rising_edge cell_fall, 0.1 ns, 2 fF                ps     224.86   300.53        0.75
GATE to Q rising_edge cell_fall, 0.1 ns, 10 fF               ps     277.27   337.43        0.82
GATE to Q rising_edge rise_transition, 0.1 ns, 2 fF          ps      58.71    38.12        1.54
GATE to Q rising_edge rise_transition, 0.1 ns, 10 fF         ps     189.25   108.42        1.75
GATE to Q rising_edge fall_transition, 0.1 ns, 2 fF          ps      38.71    27.74        1.40
GATE to Q rising_edge fall_transition, 0.1 ns, 10 fF         ps      89.70    63.35        1.42
GATE to Q_N rising_edge cell_rise, 0.1 ns, 2 fF              ps     136.16   355.57        0.38
GATE to Q_N rising_edge cell_rise, 0.1 ns, 10 fF             ps     234.22   406.33        0.58
GATE to Q_N rising_edge cell_fall, 0.1 ns, 2 fF              ps     162.96   378.83        0.43
GATE to Q_N rising_edge cell_fall, 0.1 ns, 10 fF             ps     221.72   412.04        0.54
GATE to Q_N rising_edge rise_transition, 0.1 ns, 2 fF        ps      56.33    32.44        1.74
GATE to Q_N rising_edge rise_transition, 0.1 ns, 10 fF       ps     190.31   100.70        1.89
GATE to Q_N rising_edge fall_transition, 0.1 ns, 2 fF        ps      41.38    23.64        1.75
GATE to Q_N rising_edge fall_transition, 0.1 ns, 10 fF       ps      98.06    57.27        1.71
D to Q rise + fall energy, 0.1 ns, 2 fF                      fJ     28.470    8.115        3.51
D to Q rise + fall energy, 0.1 ns, 10 fF                     fJ     29.271   33.438        0.88
D to Q_N rise + fall energy, 0.1 ns, 2 fF                    fJ     28.470    7.832        3.64
D to Q_N rise + fall energy, 0.1 ns, 10 fF                   fJ     29.271   33.195        0.88
GATE to Q rise + fall energy, 0.1 ns, 2 fF                   fJ     24.904    4.660        5.34
GATE to Q rise + fall energy, 0.1 ns, 10 fF                  fJ     25.799   32.614        0.79
GATE to Q_N rise + fall energy, 0.1 ns, 2 fF                 fJ     24.904    4.362        5.71
GATE to Q_N rise + fall energy, 0.1 ns, 10 fF                fJ     25.799   32.385        0.80
D rise + fall energy, sum over Q and Q_N, 0.1 ns, 2 fF       fJ     56.941   15.947        3.57
D rise + fall energy, sum over Q and Q_N, 0.1 ns, 10 fF      fJ     58.542   66.633        0.88
GATE rise + fall energy, sum over Q and Q_N, 0.1 ns, 2 fF    fJ     49.807    9.021        5.52
GATE rise + fall energy, sum over Q and Q_N, 0.1 ns, 10 fF   fJ     51.597   64.999        0.79
input D rise_power, 0.1 ns                                   fJ     -2.473    2.141           -
input D fall_power, 0.1 ns                                   fJ      3.121    7.796        0.40
input GATE rise_power, 0.1 ns                                fJ     -1.626    9.790           -
input GATE fall_power, 0.1 ns                                fJ     14.080   17.071        0.82
cell_leakage_power                                           pW      7.912   12.356        0.64
mean of the leakage states                                   pW      7.912   12.356        0.64
D hold_falling against GATE rise_constraint, slews 0.05 ns   ps     -22.00  -189.77           -
D hold_falling against GATE fall_constraint, slews 0.05 ns   ps     -65.00   -26.30           -
D setup_falling against GATE rise_constraint, slews 0.05 ns  ps      96.00   203.93        0.47
D setup_falling against GATE fall_constraint, slews 0.05 ns  ps     198.00    38.74        5.11
===========================================================  ====  =======  =======  ==========

- not compared: GATE to GATE min_pulse_width (both)
- leakage states: 6 in omber12t__cfglatch_1, 6 in sky130_fd_sc_hd__dlxbp_1
- constraints of omber12t__cfglatch_1 are single values
- constraint tables of sky130_fd_sc_hd__dlxbp_1 are read at 0.05 ns on GATE and D

What the numbers show
---------------------

Inverter
~~~~~~~~

Both inverters are 3 sites wide, so the 1.50 times area is the height alone
(4.08 um in our template against the kit's 2.72 um). The devices are the same
(``nfet_01v8`` of 0.65 um and ``pfet_01v8_hvt`` of 1.0 um at L = 0.15 um, from
``doc/cells.rst`` and the kit's ``spice/sky130_fd_sc_hd.spice``). The falling output
is within 4% of the kit's in delay and within 3% in slew. The rising output is
21% to 22% slower and its slew 16% to 30% longer, and pin A is 11% larger.
Rise plus fall energy is 17% to 19% higher. With the same devices, these gaps
come from the parasitics of our layout or from the two characterisations, and
this comparison cannot tell which. Running ``omber-char`` on the kit's own
inverter netlist would separate them.

Our leakage is measured at a gmin of 1e-15 S. With A low, where the nfet is
off, the two libraries agree (0.208 pW against the kit's 0.196 pW, the
``leakage_power`` states of both Liberty files). With A high the kit gives
10.46 pW for the off ``pfet_01v8_hvt`` and we give 2.71 pW, so the inverter's
mean is 0.27 of the kit's. We have not found where that difference comes from.
Before the gmin was set, ngspice's default of 1e-12 S had added about 3.2 pW
to each state of our inverter and 15 to 23 pW to each state of our latch, more
than its devices leak. The latch's mean is now 7.9 pW against the kit's
12.4 pW.

Latch
~~~~~

The latch is 13 sites wide (5.98 um), narrower than the kit's 15 hd sites
(6.90 um), but the taller row still makes it 1.30 times the area. The kit's
18.77 um\ :sup:`2` would be 10 of our sites, and that goal stays open on
``signoff/pending`` for the reasons given in ``doc/cells.rst``.

At light load our latch is faster. D to Q takes 219 and 216 ps (rise and fall
at 2 fF) against the kit's 347 and 261 ps, and D to Q_N takes 129 and 122 ps
against 316 and 394 ps. At 2 fF, GATE to Q and Q_N are 22% to 62% shorter. The
reason is the number of stages. Our D reaches the storage node S through the transmission
gate, Q_N is one inverter from S and Q two. In the kit's netlist D passes an
inverter and a clocked inverter before the storage node, Q follows after two
more inverters and Q_N after three.

Our outputs are weaker. Every device of our latch is 0.42 um (n) or 0.63 um
(p, hvt) wide, while the kit's Q and Q_N inverters are 0.65 um and 1.0 um. Our
output slews are therefore 1.4 to 1.9 times the kit's, and the delay advantage
shrinks with load (D to Q rise goes from 0.63 of the kit's at 2 fF to 0.78 at
10 fF). The latch only drives a few gates of the LUT and MUX cells, so the
light-load figures are the ones that matter in the tile.

The input pins are much heavier. D is 9.1 fF against 1.8 fF, because our D
drives the storage node directly while the latch is transparent, and the
kit's D sees only an inverter. GATE is 4.5 fF against 1.8 fF, because our GATE
drives the GN inverter, the n device of the transmission gate and a p device of
the clocked feedback, where the kit's drives one inverter. The configuration
bit line and the word line of every latch carry this load.

The latch's energy cannot be compared from these tables. Ours is the whole
energy of each edge, about 29 fJ for a rise and a fall of D and 25 fJ for GATE,
and it hardly moves with the load. The kit's rise plus fall for D to Q is not
flat in the load as its inverter's is. In the first row (0.01 ns) of its D to
Q tables it goes from -1.28 fJ at 0.5 fF to 32.46 fJ at 8.98 fF and 63.27 fJ at
161 fF. A fair figure needs both netlists in the same deck.

The constraints differ most. Our setup is 96 ps for D rising and 198 ps for D
falling, against the kit's 204 ps and 39 ps. Our hold is -22 and -65 ps,
against -190 and -26 ps. The setup and hold together leave a window of 74 ps
(D rising) and 133 ps (D falling) in our latch, and 14 ps and 12 ps in the
kit's. The pass criteria differ, as we accept a push-out of 1% of the D to
output delay where the kit's groups name 10%. Our long setup of D falling is
set by the push-out of Q, as ``doc/characterisation.rst`` describes. We have
not run the kit's latch under our criterion, so the share of the difference
that comes from the criterion is not known.

Both Liberty files give a minimum pulse width on GATE. The script compares
setup and hold only, so it lists the pulse width as not compared. Ours is a
single value of 209 ps at 50 ps slews, and the kit's is a table over the GATE
slew that gives 186 ps at 10 ps and 833 ps at 500 ps.

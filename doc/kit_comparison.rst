Comparison with the kit's cells
===============================

We judge the library against the kit's hd cells of the same function at tt,
1.80 V and 25 C. Three pairs are compared: ``omber12t__inv_1`` with
``sky130_fd_sc_hd__inv_1``, ``omber12t__cfglatch_1`` with
``sky130_fd_sc_hd__dlxbp_1``, and our domino ``omber12t__dmux4_1`` with the
kit's static ``sky130_fd_sc_hd__mux4_1``. The LUT read path against five
``sky130_fd_sc_hd__mux4_1`` follows with the read bench.

Delays, transitions and energies are compared in one ngspice deck that
simulates our netlists and the kit's with the same models, inputs and loads.
The inverter and the latch are also compared from the two Liberty files, for
area, pin capacitance, energy, leakage and the latch's constraints, and the
MUX4 cells for area and leakage. Those files were made by different methods,
and the deck shows that the kit's Liberty does not match its own netlist under
our models, so the Liberty figures are a guide and not a measurement.

Timing and energy in one deck
-----------------------------

``make`` runs ``make kit-deck`` after the Liberty is built. It calls
``scripts/kit_deck.py``, which writes the netlists into the run folder
``build/kit_deck/`` and runs ``tests/figures/kit_deck.sp`` there in ngspice with
one thread. Each cell is simulated as three netlists.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Column
     - Netlist
   * - Ours extracted
     - ``build/extracted/CELL.spice``, written by
       ``signoff extract signoff/omber12t.toml`` from our layout, with the
       drain diffusions (``ad``, ``pd``) and the wiring capacitance
   * - Ours schematic
     - ``build/schematic/CELL.spice``, the netlist that ``omber-gen`` draws
       from, with no parasitics and no diffusion areas
   * - Kit netlist
     - the cell's ``.subckt`` in
       ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice``,
       also with no parasitics and no diffusion areas

The driver copies each ``.subckt`` under a name of its own and wraps it in a
subcircuit with one pin order, matching the ports by name. The kit's
``mux4_1`` is wired by its own pin names (A0 to A3, S0, S1 and X) and our
``dmux4_1`` by ours. The kit's body pins are tied in the wrapper, VPB to VPWR
and VNB to VGND. The deck includes the kit's ``libs.tech/combined`` models at
tt through ``tests/figures/models_tt.spice``, the include list of
``omber-char``, and runs at 25 C with gear integration, ``reltol=1e-4`` and a
5 ps step limit. A copy of the deck with a 1 ps limit, run at commit
``cef3845`` on the netlists of the run below, moved no delay by more than
0.04 ps and no energy by more than 0.01 fJ.

Every input is a straight ramp from rail to rail in 0.1 ns / 0.6 = 167 ps, which
is 0.1 ns from 20% to 80%. The inverter and the latch are simulated at 2 fF and
10 fF, and the two MUX4 cells at 2 fF, 5 fF and 10 fF. Both outputs of the latch
carry the load, as in our Liberty. Delays run from 50% of the input to 50% of
the output, and transitions from 20% to 80%, as in the kit's hd library. The
stimulus is one 17 ns transient with an edge every 2 ns. The inverter and the
latch see these edges:

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Time
     - Edge
     - Figures
   * - 1 ns
     - A rises, D rises with GATE high
     - inverter fall, D to Q rise and D to Q_N fall
   * - 3 ns
     - A falls, D falls with GATE high
     - inverter rise, D to Q fall and D to Q_N rise
   * - 5 ns
     - GATE falls
     -
   * - 7 ns
     - D rises with GATE low
     -
   * - 9 ns
     - GATE rises
     - GATE to Q rise and Q_N fall, Q rise transition
   * - 11 ns
     - GATE falls
     -
   * - 13 ns
     - D falls with GATE low
     -
   * - 15 ns
     - GATE rises
     - GATE to Q fall and Q_N rise, Q fall transition

The MUX4 cells have inputs of their own. Our S1 and S0 are held at 00 (S1_N and
S0_N high), so D0 is selected, and D2 and D3 are held low. A D input follows the
rule of the domino cells: it is low while CLK is low, rises at most once while
CLK is high and falls with CLK. The kit's S1, A2 and A3 are held low and A1
starts high. The kit's S0 arc is non-unate, so each edge of X is timed from S0
rising and from S0 falling, and the table gives the slower.

.. list-table::
   :header-rows: 1
   :widths: 10 28 28 34

   * - Time
     - ``dmux4_1``
     - ``mux4_1``
     - Figures
   * - 1 ns
     - CLK and D0 rise
     - A0 rises
     - CLK to Y rise, A0 to X rise
   * - 3 ns
     - CLK and D0 fall
     - A0 falls
     - CLK to Y fall (precharge), A0 to X fall
   * - 5 ns
     - CLK rises, D0 stays low
     - S0 rises onto A1 high
     - S0 to X rise
   * - 7 ns
     - D0 rises with CLK high
     - S0 falls onto A0 low
     - D0 to Y rise, S0 to X fall
   * - 9 ns
     - CLK and D0 fall
     - A1 falls, not selected
     -
   * - 11 ns
     - CLK and D1 rise, D1 not selected
     - A0 rises
     -
   * - 13 ns
     - CLK and D1 fall
     - S0 rises onto A1 low
     - S0 to X fall
   * - 15 ns
     - CLK and D0 rise
     - S0 falls onto A0 high
     - S0 to X rise

Every instance has a supply source of its own. The supply energy of an edge is
VDD times the charge that the cell draws through VPWR in the 2 ns from that
edge to the next. It therefore holds C VDD\ :sup:`2` of the load when an output
rises and none of it when an output falls, unlike the internal energy of
Liberty. A node that is still settling when its window ends gives the rest of
its charge to the next window, or after the last edge to none (the nodes between
our select devices charge slowly after a precharge). The measured inputs are
connected through 0 V sources, and the input energy of a pin is VDD times the
charge into it while it rises alone: A of the inverter at 1 ns, D at 1 ns and
GATE at 9 ns of the latch, CLK at 5 ns and D0 at 7 ns of our ``dmux4_1``, A0 at
1 ns and S0 at 5 ns of the kit's ``mux4_1``. That is the energy that the stage
driving the pin draws from its own supply. A falling input costs that stage
nothing from its supply.

Before every edge and at the end, each output must lie within 10% of VDD of
the rail it should be at, so a latch that follows D while GATE is low, a domino
node that does not hold, or a netlist with its outputs exchanged stops the run.
Every delay must lie between 0 and 1.8 ns. A window may give back at most 5 fC
to the supply (a CLK rise of our ``dmux4_1`` gives back up to 2.6 fC through the
precharge pfets and the wiring of CLK), must draw charge when an output rises in
it, and may draw at most 50 fC beyond C VDD of the loads that rise in it. The
charge into an input must lie between 0 and 50 fC. Beyond those limits lies a
fight between devices or a broken run. The driver also stops with a message on a
missing netlist or ``.subckt``, a port that is neither a pin of the cell nor VPB
or VNB, ngspice missing or exiting non-zero, an error line from ngspice, a
failed ``meas`` (which prints an empty value) and a figure or charge that is
missing, garbled, repeated, not finite or of a cell or netlist that does not
have it. ``tests/test_kit_deck.py`` covers those cases on a stored output and
small netlists, and runs in ctest as ``kit_deck``.

Results
~~~~~~~

These tables were printed at commit ``cef3845``, where ``omber12t__dmux4_1``
is drawn in 15 sites, by ``make kit-deck NUM_CORES=2`` after
``make tools library NUM_CORES=2`` and ``signoff extract signoff/omber12t.toml``
had built and extracted the layouts. The target builds the Liberty first and
then runs:

.. code-block:: sh

   PDK_ROOT=/opt/pdk python3 scripts/kit_deck.py --extracted build/extracted \
       --schematic build/schematic --work build/kit_deck

The step printed 17.7 s in that run, and the same command took 13.8 and
13.4 s in two more runs, which printed the same tables. The deck of the
inverter and the latch alone, at commit ``692440a``, took 4.6, 7.1 and 4.2 s.
ngspice's ``rusage`` report of the full deck at ``cef3845`` gives 2.2 s for
loading the models and netlists and 11.5 s for the operating point and the
transient.

``omber12t__inv_1`` against ``sky130_fd_sc_hd__inv_1``:

===================================================  ====  ==============  ==============  ===========  ===============  ===============
Figure                                               Unit  Ours extracted  Ours schematic  Kit netlist  Extracted / kit  Schematic / kit
===================================================  ====  ==============  ==============  ===========  ===============  ===============
inv_1 A to Y cell_rise, 0.1 ns, 2 fF                 ps             77.85           67.94        67.94             1.15             1.00
inv_1 A to Y cell_rise, 0.1 ns, 10 fF                ps            138.10          130.10       130.10             1.06             1.00
inv_1 A to Y cell_fall, 0.1 ns, 2 fF                 ps             42.95           35.46        35.46             1.21             1.00
inv_1 A to Y cell_fall, 0.1 ns, 10 fF                ps             79.26           75.34        75.34             1.05             1.00
inv_1 A to Y rise_transition, 0.1 ns, 2 fF           ps             45.13           38.45        38.45             1.17             1.00
inv_1 A to Y rise_transition, 0.1 ns, 10 fF          ps            121.16          111.07       111.07             1.09             1.00
inv_1 A to Y fall_transition, 0.1 ns, 2 fF           ps             30.54           26.43        26.43             1.16             1.00
inv_1 A to Y fall_transition, 0.1 ns, 10 fF          ps             56.26           53.25        53.25             1.06             1.00
inv_1 supply energy, A rise (Y fall), 0.1 ns, 2 fF   fJ             -1.07           -2.11        -2.11                -                -
inv_1 supply energy, A rise (Y fall), 0.1 ns, 10 fF  fJ             -0.69           -1.69        -1.69                -                -
inv_1 supply energy, A fall (Y rise), 0.1 ns, 2 fF   fJ             13.46           11.10        11.10             1.21             1.00
inv_1 supply energy, A fall (Y rise), 0.1 ns, 10 fF  fJ             39.64           37.27        37.27             1.06             1.00
inv_1 input energy of A, A rise, 0.1 ns, 2 fF        fJ              8.31            6.66         6.66             1.25             1.00
inv_1 input energy of A, A rise, 0.1 ns, 10 fF       fJ              8.31            6.66         6.66             1.25             1.00
===================================================  ====  ==============  ==============  ===========  ===============  ===============

``omber12t__cfglatch_1`` against ``sky130_fd_sc_hd__dlxbp_1``:

============================================================================  ====  ==============  ==============  ===========  ===============  ===============
Figure                                                                        Unit  Ours extracted  Ours schematic  Kit netlist  Extracted / kit  Schematic / kit
============================================================================  ====  ==============  ==============  ===========  ===============  ===============
latch D to Q cell_rise, 0.1 ns, 2 fF                                          ps            218.16          146.23       256.90             0.85             0.57
latch D to Q cell_rise, 0.1 ns, 10 fF                                         ps            312.59          241.06       318.66             0.98             0.76
latch D to Q cell_fall, 0.1 ns, 2 fF                                          ps            215.75          139.66       200.53             1.08             0.70
latch D to Q cell_fall, 0.1 ns, 10 fF                                         ps            269.56          186.62       234.88             1.15             0.79
latch D to Q_N cell_rise, 0.1 ns, 2 fF                                        ps            128.36          103.23       241.24             0.53             0.43
latch D to Q_N cell_rise, 0.1 ns, 10 fF                                       ps            227.89          201.89       301.08             0.76             0.67
latch D to Q_N cell_fall, 0.1 ns, 2 fF                                        ps            121.10           97.47       291.00             0.42             0.33
latch D to Q_N cell_fall, 0.1 ns, 10 fF                                       ps            182.12          154.30       321.45             0.57             0.48
latch GATE to Q cell_rise, 0.1 ns, 2 fF                                       ps            259.52          164.21       236.42             1.10             0.69
latch GATE to Q cell_rise, 0.1 ns, 10 fF                                      ps            353.99          259.17       298.23             1.19             0.87
latch GATE to Q cell_fall, 0.1 ns, 2 fF                                       ps            225.01          141.98       196.97             1.14             0.72
latch GATE to Q cell_fall, 0.1 ns, 10 fF                                      ps            278.44          188.68       231.44             1.20             0.82
latch GATE to Q_N cell_rise, 0.1 ns, 2 fF                                     ps            136.38          105.15       237.77             0.57             0.44
latch GATE to Q_N cell_rise, 0.1 ns, 10 fF                                    ps            234.99          203.54       297.57             0.79             0.68
latch GATE to Q_N cell_fall, 0.1 ns, 2 fF                                     ps            162.87          114.96       270.55             0.60             0.42
latch GATE to Q_N cell_fall, 0.1 ns, 10 fF                                    ps            222.69          169.90       301.00             0.74             0.56
latch GATE to Q rise_transition, 0.1 ns, 2 fF                                 ps             58.47           41.56        30.34             1.93             1.37
latch GATE to Q rise_transition, 0.1 ns, 10 fF                                ps            188.97          173.65       112.51             1.68             1.54
latch GATE to Q fall_transition, 0.1 ns, 2 fF                                 ps             38.56           23.47        20.09             1.92             1.17
latch GATE to Q fall_transition, 0.1 ns, 10 fF                                ps             89.32           74.57        52.39             1.70             1.42
latch supply energy, D rise, GATE high (Q rise), 0.1 ns, 2 fF                 fJ              6.16            5.07        28.68             0.21             0.18
latch supply energy, D rise, GATE high (Q rise), 0.1 ns, 10 fF                fJ             32.61           31.51        55.36             0.59             0.57
latch supply energy, D fall, GATE high (Q fall), 0.1 ns, 2 fF                 fJ             35.26           20.38        33.53             1.05             0.61
latch supply energy, D fall, GATE high (Q fall), 0.1 ns, 10 fF                fJ             61.57           46.70        60.31             1.02             0.77
latch supply energy, GATE rise onto D high (Q rise), 0.1 ns, 2 fF             fJ              5.90            3.37        30.42             0.19             0.11
latch supply energy, GATE rise onto D high (Q rise), 0.1 ns, 10 fF            fJ             32.34           29.82        57.09             0.57             0.52
latch supply energy, GATE rise onto D low (Q fall), 0.1 ns, 2 fF              fJ             31.88           17.53        31.98             1.00             0.55
latch supply energy, GATE rise onto D low (Q fall), 0.1 ns, 10 fF             fJ             58.28           43.92        58.75             0.99             0.75
latch supply energy, GATE fall, worst of Q low and high, 0.1 ns, 2 fF         fJ             14.13            7.67         8.61             1.64             0.89
latch supply energy, GATE fall, worst of Q low and high, 0.1 ns, 10 fF        fJ             14.13            7.67         8.61             1.64             0.89
latch supply energy, D edge, GATE low, worst of rise and fall, 0.1 ns, 2 fF   fJ              3.12            0.52         4.82             0.65             0.11
latch supply energy, D edge, GATE low, worst of rise and fall, 0.1 ns, 10 fF  fJ              3.12            0.52         4.82             0.65             0.11
latch input energy of D, D rise, GATE high, 0.1 ns, 2 fF                      fJ             29.49           17.62         4.31             6.84             4.09
latch input energy of D, D rise, GATE high, 0.1 ns, 10 fF                     fJ             29.49           17.62         4.31             6.84             4.09
latch input energy of GATE, GATE rise onto D high, 0.1 ns, 2 fF               fJ             15.32            7.09         4.31             3.55             1.64
latch input energy of GATE, GATE rise onto D high, 0.1 ns, 10 fF              fJ             15.32            7.09         4.31             3.55             1.64
============================================================================  ====  ==============  ==============  ===========  ===============  ===============

``omber12t__dmux4_1`` against ``sky130_fd_sc_hd__mux4_1``:

====================================================================================  ====  ==============  ==============  ===========  ===============  ===============
Figure                                                                                Unit  Ours extracted  Ours schematic  Kit netlist  Extracted / kit  Schematic / kit
====================================================================================  ====  ==============  ==============  ===========  ===============  ===============
dmux4 CLK to Y rise (D0 with CLK) / mux4_1 A0 to X rise, 0.1 ns, 2 fF                 ps            143.51           88.62       142.77             1.01             0.62
dmux4 CLK to Y rise (D0 with CLK) / mux4_1 A0 to X rise, 0.1 ns, 5 fF                 ps            163.28          107.03       169.47             0.96             0.63
dmux4 CLK to Y rise (D0 with CLK) / mux4_1 A0 to X rise, 0.1 ns, 10 fF                ps            192.01          133.71       208.78             0.92             0.64
dmux4 D0 to Y rise (CLK high) / mux4_1 A0 to X rise, 0.1 ns, 2 fF                     ps            136.84           86.09       142.77             0.96             0.60
dmux4 D0 to Y rise (CLK high) / mux4_1 A0 to X rise, 0.1 ns, 5 fF                     ps            156.59          104.50       169.47             0.92             0.62
dmux4 D0 to Y rise (CLK high) / mux4_1 A0 to X rise, 0.1 ns, 10 fF                    ps            185.30          131.18       208.78             0.89             0.63
dmux4 CLK to Y fall (D0 with CLK) / mux4_1 A0 to X fall, 0.1 ns, 2 fF                 ps            200.81          133.43       316.02             0.64             0.42
dmux4 CLK to Y fall (D0 with CLK) / mux4_1 A0 to X fall, 0.1 ns, 5 fF                 ps            221.30          151.97       345.36             0.64             0.44
dmux4 CLK to Y fall (D0 with CLK) / mux4_1 A0 to X fall, 0.1 ns, 10 fF                ps            251.01          179.49       378.93             0.66             0.47
mux4_1 S0 to X rise, worst of S0 rise and fall, 0.1 ns, 2 fF                          ps                 -               -       213.63                -                -
mux4_1 S0 to X rise, worst of S0 rise and fall, 0.1 ns, 5 fF                          ps                 -               -       240.34                -                -
mux4_1 S0 to X rise, worst of S0 rise and fall, 0.1 ns, 10 fF                         ps                 -               -       279.63                -                -
mux4_1 S0 to X fall, worst of S0 rise and fall, 0.1 ns, 2 fF                          ps                 -               -       300.88                -                -
mux4_1 S0 to X fall, worst of S0 rise and fall, 0.1 ns, 5 fF                          ps                 -               -       330.24                -                -
mux4_1 S0 to X fall, worst of S0 rise and fall, 0.1 ns, 10 fF                         ps                 -               -       363.81                -                -
supply energy, dmux4 CLK and D0 rise / mux4_1 A0 rise (output rise), 0.1 ns, 2 fF     fJ             23.01           14.85        14.94             1.54             0.99
supply energy, dmux4 CLK and D0 rise / mux4_1 A0 rise (output rise), 0.1 ns, 5 fF     fJ             33.97           25.73        24.83             1.37             1.04
supply energy, dmux4 CLK and D0 rise / mux4_1 A0 rise (output rise), 0.1 ns, 10 fF    fJ             51.82           43.40        41.19             1.26             1.05
supply energy, dmux4 D0 rise, CLK high / mux4_1 A0 rise (output rise), 0.1 ns, 2 fF   fJ             26.89           17.37        14.94             1.80             1.16
supply energy, dmux4 D0 rise, CLK high / mux4_1 A0 rise (output rise), 0.1 ns, 5 fF   fJ             37.83           28.25        24.83             1.52             1.14
supply energy, dmux4 D0 rise, CLK high / mux4_1 A0 rise (output rise), 0.1 ns, 10 fF  fJ             55.68           45.90        41.19             1.35             1.11
supply energy, dmux4 CLK and D0 fall / mux4_1 A0 fall (output fall), 0.1 ns, 2 fF     fJ             28.20           15.06        10.91             2.58             1.38
supply energy, dmux4 CLK and D0 fall / mux4_1 A0 fall (output fall), 0.1 ns, 5 fF     fJ             28.43           15.31        10.96             2.59             1.40
supply energy, dmux4 CLK and D0 fall / mux4_1 A0 fall (output fall), 0.1 ns, 10 fF    fJ             28.69           15.55        11.09             2.59             1.40
supply energy, dmux4 CLK rise, D low (Y low), 0.1 ns, 2 fF                            fJ             -4.50           -2.67            -                -                -
supply energy, dmux4 CLK rise, D low (Y low), 0.1 ns, 5 fF                            fJ             -4.50           -2.67            -                -                -
supply energy, dmux4 CLK rise, D low (Y low), 0.1 ns, 10 fF                           fJ             -4.50           -2.67            -                -                -
supply energy, dmux4 CLK and unselected D1 rise (Y low), 0.1 ns, 2 fF                 fJ             -4.60           -2.67            -                -                -
supply energy, dmux4 CLK and unselected D1 rise (Y low), 0.1 ns, 5 fF                 fJ             -4.60           -2.67            -                -                -
supply energy, dmux4 CLK and unselected D1 rise (Y low), 0.1 ns, 10 fF                fJ             -4.60           -2.67            -                -                -
supply energy, dmux4 CLK and unselected D1 fall (Y low), 0.1 ns, 2 fF                 fJ              4.83            2.78            -                -                -
supply energy, dmux4 CLK and unselected D1 fall (Y low), 0.1 ns, 5 fF                 fJ              4.83            2.78            -                -                -
supply energy, dmux4 CLK and unselected D1 fall (Y low), 0.1 ns, 10 fF                fJ              4.83            2.78            -                -                -
supply energy, mux4_1 unselected A1 fall (X low), 0.1 ns, 2 fF                        fJ                 -               -         1.44                -                -
supply energy, mux4_1 unselected A1 fall (X low), 0.1 ns, 5 fF                        fJ                 -               -         1.44                -                -
supply energy, mux4_1 unselected A1 fall (X low), 0.1 ns, 10 fF                       fJ                 -               -         1.44                -                -
supply energy, mux4_1 S0 to X rise, worst of S0 rise and fall, 0.1 ns, 2 fF           fJ                 -               -        22.56                -                -
supply energy, mux4_1 S0 to X rise, worst of S0 rise and fall, 0.1 ns, 5 fF           fJ                 -               -        32.45                -                -
supply energy, mux4_1 S0 to X rise, worst of S0 rise and fall, 0.1 ns, 10 fF          fJ                 -               -        48.81                -                -
supply energy, mux4_1 S0 to X fall, worst of S0 rise and fall, 0.1 ns, 2 fF           fJ                 -               -        14.54                -                -
supply energy, mux4_1 S0 to X fall, worst of S0 rise and fall, 0.1 ns, 5 fF           fJ                 -               -        14.63                -                -
supply energy, mux4_1 S0 to X fall, worst of S0 rise and fall, 0.1 ns, 10 fF          fJ                 -               -        14.78                -                -
input energy, dmux4 D0 rise / mux4_1 A0 rise, 0.1 ns, 2 fF                            fJ              3.80            2.83         3.41             1.11             0.83
input energy, dmux4 D0 rise / mux4_1 A0 rise, 0.1 ns, 5 fF                            fJ              3.80            2.83         3.41             1.11             0.83
input energy, dmux4 D0 rise / mux4_1 A0 rise, 0.1 ns, 10 fF                           fJ              3.80            2.83         3.41             1.11             0.83
input energy, dmux4 CLK rise, 0.1 ns, 2 fF                                            fJ              6.15            2.75            -                -                -
input energy, dmux4 CLK rise, 0.1 ns, 5 fF                                            fJ              6.15            2.75            -                -                -
input energy, dmux4 CLK rise, 0.1 ns, 10 fF                                           fJ              6.15            2.75            -                -                -
input energy, mux4_1 S0 rise, 0.1 ns, 2 fF                                            fJ                 -               -         9.31                -                -
input energy, mux4_1 S0 rise, 0.1 ns, 5 fF                                            fJ                 -               -         9.31                -                -
input energy, mux4_1 S0 rise, 0.1 ns, 10 fF                                           fJ                 -               -         9.31                -                -
====================================================================================  ====  ==============  ==============  ===========  ===============  ===============

The same run prints the drain current of the inverters' ``nfet_01v8``
(W/L = 0.65/0.15) alone at VDS = 1.8 V, for the hand check below: 296.2 uA at
VGS = 1.8 V and 53.6 uA at VGS = 1.0 V.

Inverter
~~~~~~~~

Our schematic and the kit's netlist give the same figures to 0.01 ps and
0.01 fJ. They hold the same two devices (``nfet_01v8`` of 0.65 um and
``pfet_01v8_hvt`` of 1.0 um at L = 0.15 um, from the Cells document and the
kit's netlist), and neither has
parasitics, so this also shows that the kit's pins and body pins are connected
correctly. The difference between our extracted inverter and the kit's netlist is
therefore our layout's parasitics alone. At 2 fF our rise is 15% slower and our
fall 21% slower, and at 10 fF they are 6% and 5% slower. The transitions are 16%
to 17% longer at 2 fF and 6% to 9% at 10 fF. The extracted netlist adds the two
drain diffusions and 0.49 fF of wiring capacitance on Y, which act on the
delays like 0.8 to 1.5 fF of extra load (the schematic's delay grows by 7.8 ps
per fF rising and 5.0 ps per fF falling).

The same parasitics cost energy. Rise plus fall of the supply energy, less
C VDD\ :sup:`2` of the load, is what Liberty calls the internal energy. For our
extracted inverter that is -1.07 + 13.46 - 6.48 = 5.91 fJ at 2 fF and 6.55 fJ at
10 fF, against 5.969 and 6.525 fJ in our Liberty, which ``omber-char`` measures
in decks of its own. The kit's netlist gives 2.51 and 3.18 fJ, so our layout
more than doubles the internal energy. The A rise row is negative because the
rising gate pushes more charge back into VPWR through the pfet's gate
capacitance than the short-circuit current draws. Pin A takes 8.31 fJ from its driver on a rise, against
6.66 fJ for the kit's netlist.

The kit's netlist has no parasitics, so these ratios compare our layout with
no layout at all. The kit's own layout, extracted the same way, has not been
simulated.

Latch
~~~~~

Without parasitics our latch is faster than the kit's on every delay. Q takes
0.57 to 0.87 of the kit's time and Q_N 0.33 to 0.68. The reason is the number
of stages. Our D reaches the storage node S through the transmission gate, Q_N
is one inverter from S and Q two (through SB). In the kit's netlist D passes an
inverter and a clocked inverter before the storage node, Q follows after two
more inverters and Q_N after three.

Our layout adds 72 to 95 ps to every Q delay and 24 to 53 ps to every Q_N
delay. Q waits for both S and SB to move and Q_N only for S, so Q gains more.
Extracted, our latch is therefore slower than the kit's netlist from
GATE to Q, by 10% to 14% at 2 fF and 19% to 20% at 10 fF. From D to Q our rise
is 15% faster at 2 fF and 2% faster at 10 fF, and our fall 8% and 15% slower.
Q_N stays well ahead, with D to Q_N at 0.42 to 0.76 of the kit's time and GATE to
Q_N at 0.57 to 0.79.

Our outputs are weaker. Every device of our latch is 0.42 um (n) or 0.63 um
(p, hvt) wide, while the kit's Q and Q_N inverters are 0.65 um and 1.0 um, so
our Q transitions are 1.68 to 1.93 times the kit's. The latch only drives a few
gates of the LUT and MUX cells, so the light-load figures are the ones that
matter in the tile.

The energy of a write through the open latch is D rising and then falling with
GATE high. Q and Q_N each rise once, so the supply energy of the two edges less
2 C VDD\ :sup:`2` is the latch's internal energy: 6.16 + 35.26 - 12.96 =
28.46 fJ at 2 fF and 29.38 fJ at 10 fF for our extracted latch, against
28.470 and 29.271 fJ for D to Q rise plus fall in our Liberty. The kit's
netlist gives 49.25 and 50.87 fJ, flat in the load like ours, where its Liberty
gives 8.1 and 33.4 fJ (next section). Our latch therefore draws 0.58 of the
kit's internal energy from its own supply.

The D pin reverses that. Ours takes 29.49 fJ from the bit line's driver on
every rise, because D charges the storage node through the transmission gate
while the latch is open, and the kit's takes 4.31 fJ for one inverter input.
Counting the D input, a write costs 70.91 fJ in our extracted latch against
66.52 fJ in the kit's netlist at 2 fF (1.07 times), and 123.67 fJ against
119.98 fJ at 10 fF (1.03 times). The split follows the design. Our D does the
work of the kit's input inverter and clocked inverter, so the bit line pays for
it. Our GATE pin takes 15.32 fJ against 4.31 fJ, and a closed latch draws at
most 14.13 fJ when GATE falls and 3.12 fJ on a D edge, against the kit's 8.61
and 4.82 fJ. The D pin of a closed latch, which the same bit line drives in
every other row of the tile, is not measured.

Domino MUX4
~~~~~~~~~~~

Our Y rises when the selected D rises with CLK high, or rises together with
CLK, and falls only when CLK falls and the dynamic node is precharged. The
kit's ``mux4_1`` is static, so we set its A0 to X rise against both of our
rises and its A0 to X fall against our precharge, the only way our Y falls.

At 5 fF our extracted cell rises in 163.28 ps from CLK and 156.59 ps from D0,
0.96 and 0.92 of the kit's 169.47 ps, and precharges in 221.30 ps, 0.64 of the
kit's A0 to X fall of 345.36 ps. Over the three loads the extracted rises are
0.89 to 1.01 of the kit's and the fall 0.64 to 0.66. The one rise slower than
the kit's is CLK to Y at 2 fF, by 1%. Without parasitics our rises are 0.60 to
0.64 of the kit's and the fall 0.42 to 0.47. Our layout adds 51 to 58 ps to
every rise and 67 to 72 ps to the fall. In the extracted netlist the dynamic
node carries 2.29 fF of wiring capacitance, and the nodes H0 and H1 between the
select devices 0.87 and 0.77 fF, besides the diffusions of the stack, none of
which the schematic has. These are the sums of the coupling capacitors on each
net in ``build/extracted/omber12t__dmux4_1.spice``. The rise discharges the
dynamic node through three stacked ``nfet_01v8_lvt`` (S1_N, S0_N and D0 for
our select) and the fall charges it through the precharge pfet (0.84 um, drawn
as two fingers of 0.42 um), so the parasitics slow both edges. The kit's
fall takes twice its rise, because a falling A0 must pull the inner node up
through two stacked 0.42 um ``pfet_01v8_hvt`` and then pass a transmission gate
before the output inverter falls.

Our S pins are configuration inputs that never change while the fabric runs,
so the kit's S0 rows (213.63 to 363.81 ps, and 9.31 fJ into the pin) have no
counterpart in our cell and are given for reference.

The energies differ more than the delays. At 5 fF, a cycle in which our Y rises
and falls costs 33.97 fJ for CLK and D0 rising, 28.43 fJ for the precharge and
6.15 + 3.80 fJ for the CLK and D0 pins, 72.35 fJ in all. The kit's X rising and
falling costs 24.83 + 10.96 fJ and 3.41 fJ for the A0 pin, 39.20 fJ in all. That
is 1.85 times for our extracted cell and 1.19 times (46.62 fJ) for our
schematic. The load's C VDD\ :sup:`2` of 16.2 fJ is in both. About half of
the difference lies in the falling edge. Our precharge charges the dynamic
node, H0 and E0 back up and draws 28.43 fJ from the extracted cell and
15.31 fJ from the schematic, against 10.96 fJ for the kit's fall. In the
extracted netlist those nodes carry wiring and diffusion capacitance that the
schematic lacks (2.29 fF of wiring on the dynamic node alone).

The CLK pin takes 6.15 fJ from its driver, against 2.75 fJ in the schematic.
CLK carries 1.04 fF of wiring capacitance, and 1.04 fF x (1.8 V)\ :sup:`2` =
3.37 fJ is nearly all of the difference. A CLK rise gives 4.50 fJ back to the
supply, against 2.67 fJ in the schematic, through the precharge pfets and
through the wiring from CLK to VPWR and to the dynamic node (0.34 and 0.24 fF,
which give 1.87 fJ). D0 rising alone with CLK high costs 37.83 fJ, 3.86 fJ more
than with CLK. That is most of the 4.50 fJ that a CLK rise gives back, which
falls in the same window when CLK rises together with D0.

A domino output that is 1 in two cycles in a row falls and rises again between
them, while a static output that holds its value costs nothing. In a cycle
where our Y stays low, the supply gives back 4.60 fJ as CLK rises with an
unselected D1 and takes 4.83 fJ as both fall, and the CLK pin takes 6.15 fJ,
6.38 fJ in all. If Y is 1 in half of the cycles, independently from cycle to
cycle, these figures give 0.5 x 72.35 + 0.5 x 6.38 = 39.4 fJ per cycle for our
extracted cell. The kit's X then rises in a quarter of the cycles and falls in
another quarter, for 0.25 x (24.83 + 3.41) + 0.25 x 10.96 = 9.8 fJ per cycle.
That sum is arithmetic on the table and was not simulated.

What the MUX4 comparison leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The precharge has no counterpart in a static mux. Setting it against the A0
  to X fall compares the only way each output falls, not the same event.
- The kit's netlist has no parasitics, so our schematic column is the
  like-for-like comparison. The kit's layout has not been extracted.
- One data input of each cell is simulated, D0 with S1 S0 = 00 and A0 with
  S1 S0 = 00. The other three legs of our stack and the kit's A1 to A3 paths
  are not timed.
- D0 falls together with CLK in every precharge. A D that falls later, as in a
  chain of domino cells where the precharge ripples from stage to stage, is
  not simulated here.
- The energy of the clock network and of the wiring between cells is left out.
  The CLK pin's own charge is counted.
- The input charge of an unselected data pin (our D1, the kit's A1) is not
  measured, and a falling input is counted as free for its driver.
- Everything is at tt, 1.80 V and 25 C. Area and leakage are not in the deck.
  They are compared from the two Liberty files in the section Area and leakage
  of the MUX4.

The kit's Liberty against its netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's Liberty does not match a simulation of its own netlist with these
models. For the inverter, its Liberty rises faster and falls slower than the
netlist. The Liberty values below are from the ``kit_compare.py`` run in the
next section, at commit ``c1a1725``, and the netlist values from the deck run
above, at commit ``cef3845``.

=============================================  ====  ===========  ===========  =================
Figure                                         Unit  Kit Liberty  Kit netlist  Liberty / netlist
=============================================  ====  ===========  ===========  =================
inv_1 A to Y cell_rise, 0.1 ns, 2 fF           ps          63.18        67.94               0.93
inv_1 A to Y cell_rise, 0.1 ns, 10 fF          ps         113.86       130.10               0.88
inv_1 A to Y cell_fall, 0.1 ns, 2 fF           ps          42.68        35.46               1.20
inv_1 A to Y cell_fall, 0.1 ns, 10 fF          ps          80.56        75.34               1.07
inv_1 A to Y rise_transition, 0.1 ns, 2 fF     ps          40.15        38.45               1.04
inv_1 A to Y rise_transition, 0.1 ns, 10 fF    ps          94.23       111.07               0.85
inv_1 A to Y fall_transition, 0.1 ns, 2 fF     ps          29.33        26.43               1.11
inv_1 A to Y fall_transition, 0.1 ns, 10 fF    ps          58.11        53.25               1.09
=============================================  ====  ===========  ===========  =================

Layout parasitics can only slow an edge, so a rise 7% to 12% faster than the
parasitic-free netlist cannot come from them. It points to other device models,
the pfet's in particular, or to another input waveform in the kit's
characterisation. We have not found which. For the latch, the kit's Liberty is
22% to 53% slower than its netlist on every delay of Q and Q_N, which layout
parasitics in its characterisation could explain. Our own Liberty, by contrast,
lies within 2.3 ps of the deck's extracted column on every figure of the table
(its values at 0.1 ns are interpolated between the 0.04 ns and 0.12 ns rows of
its grid).

Hand check of the inverter's fall
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We check the fall delay of the parasitic-free inverter at 10 fF, 75.34 ps in
the table, from the nfet's current and the load. Above threshold, a
velocity-saturated device's current grows about linearly with VGS, and the two
drive points of the run give I = 303 uA/V x (VGS - 0.82 V).

A rises in 166.7 ps, so the nfet starts to conduct 0.82/1.8 of the way through
the ramp, at 76.2 ps. Its current then grows by 296.2 uA / 90.5 ps = 3.27 uA
per ps until the ramp ends. After a time t from its start it has drawn
3.27 uA/ps x t\ :sup:`2` / 2 from Y. Y reaches 50% when that equals
10 fF x 0.9 V = 9.0 fC, at t = (2 x 9.0 fC / 3.27 uA/ps)\ :sup:`1/2` = 74.2 ps,
before the ramp ends. That is 76.2 + 74.2 = 150.4 ps after the ramp started, and
150.4 - 83.3 = 67.0 ps after A crossed 50%.

The estimate is 11% short of the deck's 75.34 ps. It leaves out the pfet, which
conducts until A is within its threshold of VDD and takes part of the current,
and the gate to drain capacitance of both devices, through which the rising A
first pushes Y up. Both make the real fall slower. A swapped edge would show,
because the rise takes 130.10 ps, and so would a factor of 2 in the load or in
the current, for which the same estimate gives 98.9 ps. At 2 fF the estimate
gives 26.0 ps against 35.46 ps, 27% short. The coupling through the gate to
drain capacitance weighs more against a small load, which fits the larger
shortfall.

Liberty against Liberty
-----------------------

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
~~~~~~~~~~~~~~~~~~~~~~~~~

The two columns do not come from the same method. Ours are from ``omber-char``
on the netlists that ``signoff extract`` writes from our Magic layouts,
simulated in ngspice with the kit's ``libs.tech/combined`` models (see the
Characterisation document). The kit's are from its own characterisation of
its own cells, which we did not run and whose models and netlists we do not
know. The deck above shows that it does not match the kit's netlist under our
models. Both use 50% delays and 20% to 80% slews. The delay and slew rows below
are therefore kept for reference only, and our conclusions on timing and energy
are those of the deck.

The energy tables follow different conventions, which is why the tables show
rise plus fall. Our rise and fall energies leave out C VDD\ :sup:`2` of the
load, and the energy of one input edge is written under every output that
switches, so the Q and Q_N rows of the latch hold the same figure. The kit's
inverter puts about half of C VDD\ :sup:`2` into its rise table and takes it
out of its fall table. For both inverters, rise plus fall hardly depends on
the load.

Our setup and hold are 5 by 5 tables over the GATE and D slews, measured with
a 1% push-out criterion, and the kit's are 3 by 3 tables. The script reads
both at 0.05 ns on both pins, between the grid points of each. The kit's timing groups
give ``violation_delay_degrade_pct : 10``.

Tables
~~~~~~

The tables were printed at commit ``c1a1725``, with the
``lib/omber12t__tt_025C_1v80.lib`` committed there, by the command below. The
four constraint rows of the latch and its note on constraint tables were
printed again by the same command with the Liberty of the commit that last
changed this section, which gave every other row unchanged.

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
D hold_falling against GATE rise_constraint, slews 0.05 ns   ps     -22.52  -189.77           -
D hold_falling against GATE fall_constraint, slews 0.05 ns   ps     -64.28   -26.30           -
D setup_falling against GATE rise_constraint, slews 0.05 ns  ps      99.25   203.93        0.49
D setup_falling against GATE fall_constraint, slews 0.05 ns  ps     198.22    38.74        5.12
===========================================================  ====  =======  =======  ==========

- not compared: GATE to GATE min_pulse_width (both)
- leakage states: 6 in omber12t__cfglatch_1, 6 in sky130_fd_sc_hd__dlxbp_1
- constraint tables of omber12t__cfglatch_1 are read at 0.05 ns on GATE and D
- constraint tables of sky130_fd_sc_hd__dlxbp_1 are read at 0.05 ns on GATE and D

What the Liberty tables show
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The area comes from the layouts and the LEF and does not depend on the
method. Every other figure here compares two characterisations and should be
read with the caveat above.

Both inverters are 3 sites wide, so the 1.50 times area is the height alone
(4.08 um in our template against the kit's 2.72 um). Pin A is 11% larger than
the kit's, and rise plus fall energy is 17% to 19% higher.

Our leakage is measured at a gmin of 1e-15 S. With A low, where the nfet is
off, the two libraries agree (0.208 pW against the kit's 0.196 pW, the
``leakage_power`` states of both Liberty files). With A high the kit gives
10.46 pW for the off ``pfet_01v8_hvt`` and we give 2.71 pW, so the inverter's
mean is 0.27 of the kit's. We have not found where that difference comes from.
Before the gmin was set, ngspice's default of 1e-12 S had added about 3.2 pW
to each state of our inverter and 15 to 23 pW to each state of our latch, more
than its devices leak. The latch's mean is now 7.9 pW against the kit's
12.4 pW.

The latch is 13 sites wide (5.98 um), narrower than the kit's 15 hd sites
(6.90 um), but the taller row still makes it 1.30 times the area. The kit's
18.77 um\ :sup:`2` would be 10 of our sites, and that goal stays open on
``signoff/pending`` for the reasons given in the Cells document, section
Configuration latch.

The latch's input pins are much heavier. D is 9.1 fF against 1.8 fF, because
our D drives the storage node directly while the latch is transparent, and the
kit's D sees only an inverter. GATE is 4.5 fF against 1.8 fF, because our GATE
drives the GN inverter, the n device of the transmission gate and a p device of
the clocked feedback, where the kit's drives one inverter. The configuration
bit line and the word line of every latch carry this load.

The latch's energy cannot be compared from these tables. Ours is the whole
energy of each edge, about 29 fJ for a rise and a fall of D and 25 fJ for GATE,
and it hardly moves with the load. The kit's rise plus fall for D to Q is not
flat in the load as its inverter's is. In the first row (0.01 ns) of its D to
Q tables it goes from -1.28 fJ at 0.5 fF to 32.46 fJ at 8.98 fF and 63.27 fJ at
161 fF. The deck above measures the supply charge of both netlists, and its
figures are compared in the section Latch under Timing and energy in one deck.

The constraints differ most. Our setup is 99 ps for D rising and 198 ps for D
falling, against the kit's 204 ps and 39 ps. Our hold is -23 and -64 ps,
against -190 and -26 ps. The setup and hold together leave a window of 77 ps
(D rising) and 134 ps (D falling) in our latch, and 14 ps and 12 ps in the
kit's. The pass criteria differ, as we accept a push-out of 1% of the D to
output delay where the kit's groups name 10%. Our long setup of D falling is
set by the push-out of Q, as the Characterisation document describes in its
section Setup and hold. We have not run the kit's latch under our criterion,
so the share of the difference that comes from the criterion is not known.

Both Liberty files give a minimum pulse width on GATE. The script compares
setup and hold only, so it lists the pulse width as not compared. Ours is a
single value of 209 ps at 50 ps slews, and the kit's is a table over the GATE
slew that gives 186 ps at 10 ps and 833 ps at 500 ps.

Area and leakage of the MUX4
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``kit_compare.py`` cannot pair ``omber12t__dmux4_1`` with
``sky130_fd_sc_hd__mux4_1``, because their pins differ, and it stops with
``no pin CLK, which omber12t__dmux4_1 has``. The figures below were therefore
read from the ``area``, ``cell_leakage_power`` and ``leakage_power`` groups of
the two cells, in ``lib/omber12t__tt_025C_1v80.lib`` at commit ``cef3845``
(which ``make kit-deck`` rebuilt there with the same content) and in the kit's
``sky130_fd_sc_hd__tt_025C_1v80.lib``. Both files give leakage in nW, shown
here in pW.

======================  ====  =======  =======  ==========
Figure                  Unit     Ours      Kit  Ours / kit
======================  ====  =======  =======  ==========
area                    um2    28.152  26.2752        1.07
cell_leakage_power      pW     370.12    10.50       35.24
leakage states          -           6       64           -
least leakage state     pW      12.23     2.55           -
greatest leakage state  pW     550.57    19.60           -
======================  ====  =======  =======  ==========

Our cell is 15 sites (6.90 um) wide and the kit's 21 hd sites (9.66 um), but
the taller row makes ours 1.07 times the area. Note that ours takes S0_N and
S1_N as pins, which the configuration latches drive from Q_N, while the kit's
cell makes the complements of S0 and S1 with two inverters of its own.

Both files give ``cell_leakage_power`` as the mean of their states, but the
states differ. The kit lists all 64 input states of its cell. Ours names six
legal states of a domino cell (Characterisation document, section Domino
cells), four with Y low at 547.6 to 550.6 pW and two with Y high at 12.2 pW.
With Y high our cell lies inside the kit's range. Y is low whenever CLK is low
and in every evaluation where the selected D stays low, and then the 1.26 um
``pfet_01v8`` of the output inverter is off with the full supply across it. It
is the only p device of the cell without the hvt implant, where the kit's
``mux4_1`` uses ``pfet_01v8_hvt`` for every p device. That device alone, in an
ngspice operating point with ``tests/figures/models_tt.spice`` at 25 C, a gmin
of 1e-15 S and 1.8 V from source to drain (run at commit ``cef3845``), draws
303 pA, or 545 pW, which is nearly all of the leakage of the states with Y low.
The mean of our six states is therefore 35 times the kit's mean.

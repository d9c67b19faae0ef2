Design review
=============

Rows 1 to 11 are the findings of the design review of the plan, which was held
before any design work. The plan was changed for every one of them. Rows 12 to
15 were found later by reading the plan. Rows 16 to 20 come from a second round,
in which one more reviewer read the changed plan and worked its cases in ngspice
on the kit's models with dmux4 sizes of its own (precharge 0.84/0.15 hvt, stack
0.84/0.15 lvt, 4 fF on Y). Those figures rest on the reviewer's sizes, so they are
run again on our own extracted cells as each cell arrives. Rows 21 to 26 come
from a third round, on the plan that splits the LUT read path into three cells.

The last column names the test or run in this repository that covers each row.
At present the tree holds the template, the generator, ``omber12t__inv_1``,
``omber12t__cfglatch_1``, ``omber12t__dmux4_1``, the characteriser, the tile
connectivity check and a routed tile of 40 configuration latches on buffered
word lines and two dmux4 with their select latches. Where the test of a row
needs a part that is not built yet, the row names that part, and no such test
exists until it arrives.

.. list-table::
   :header-rows: 1
   :widths: 4 27 8 31 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A dmux4 output is wired to a dlut4 address. That address is still low
       as CLK rises, so the predecoder fires address 0 first and M0 = 1
       discharges the dynamic node. Y reads 1 although the addressed M is 0
       (73 ps to half VDD at tt).
     - high
     - The dlut4 address inputs are treated as static and must hold still from
       the setup time before CLK rises until the hold time after CLK falls.
       Domino outputs are kept off every address and configuration pin, and in
       the tile the addresses are tile inputs.
     - The tile connectivity check (``make tile-connectivity``) passes the
       tile and fails on planted netlists with a dmux4 output on a dmux4
       select and through an INV on a latch D
       (``tests/test_check_connectivity.py``). The planted dmux4 on a dlut4
       address and OpenSTA with the domino cells' Liberty come with
       ``omber12t__dlut4_1`` and the full tile.
   * - 2
     - If D0 is high during precharge, the selected stack of the footerless
       dmux4 conducts against MP1. With MP1 at 0.84/0.15 the dynamic node only
       reaches 0.48 V, Y is wrong, and 104 uA flows.
     - high
     - The dmux4 keeps no foot, like the later stages of a domino chain, and its
       D inputs have to be low whenever CLK is low. signoff learns this from the
       cell's ``legal`` expression. We characterise the precharge arc with D
       falling at the same time as CLK, and the tile's CLK buffers reach the
       LUTs before the routing cells.
     - signoff logic on ``omber12t__dmux4_1`` under the ``legal`` rule, and
       signoff arcs on the precharge arc measured with D falling at the CLK
       edge. The CLIH contention current comes with the sleep bench.
   * - 3
     - The area goals first locked left too little room for the devices. The
       dmux4 has 13 n gates for 10 sites, and the dlut4 with its predecoders 66
       to 73 for 35 sites, so SIGNOFF PASS was out of reach.
     - high
     - Each goal is set from the cell's column count, level with the kit's
       cell for the same job: inv 5.65 um², latch 18.77 um² (dlxbp_1), dmux4
       26.28 um² (mux4_1), dlut4 131.4 um² (five mux4_1) and dlut4lector
       144.5 um². The dmux4 saves two inverters by taking S0_N and S1_N from the
       latches' Q_N.
     - signoff goals, for ``omber12t__inv_1`` now. The other goals come with
       their cells.
   * - 4
     - The first characterisation scheme overruns its 12 minutes. Each ngspice
       start spends 6.8 s loading models, bisecting constraint tables costs
       about 3,200 runs per LUT, and full leakage would cover 2^21 states.
     - high
     - One ngspice process handles a whole cell at one corner and steps through
       every point in a control loop. Most constraints are single points, and
       leakage covers only named states (the sleep states and a default). We
       measure the full time on the CI machine and record it.
     - ``omber-char`` writes one deck per cell and corner (``make lib``), and
       ``make test`` prints the time of each cell and fails the step
       "characterisation budget" when the whole characterisation at tt takes
       more than 12 minutes.
   * - 5
     - Each pair of rows in the tile has its own met1 followpins and nothing
       connects them, so LVS of the routed tile counts several separate VPWR
       and VGND nets.
     - medium
     - The tile's power grid joins every followpin through via stacks to met4
       straps, and the tile's VPWR and VGND pins are placed on those straps.
     - signoff routed on the latch tile.
   * - 6
     - With the nwell edge at 2.04 um, an lvt nfet sitting under an hvt pfet
       is only 0.52 um away, less than lvtn.9 allows (0.74 um). The gap is also
       narrower than the 0.595 um that a poly contact needs.
     - high
     - The rows were moved apart. n diffusion now ends at 1.48 um and p
       diffusion begins at 2.22 um. The template file carries the Vt spacings
       along the rows and across them.
     - The template values in ``template/omber12t.tmpl``, and signoff drc and
       abutment on every cell. The dmux4 and dlut4 cases come with
       ``omber12t__dmux4_1``, ``omber12t__dlut4_1`` and
       ``omber12t__dlut4lector_1``.
   * - 7
     - signoff skips constraint simulation for a cell that supplies its own
       ``vectors``. Address setup and hold would then never be exercised, and
       as no item fails, there is nothing a pending row could stand for.
     - high
     - Our ``setup_hold`` bench takes over for any cell with its own vectors.
       With the address changing at the Liberty setup and hold the cell must
       read correctly, and 30% inside them it must read wrong. The vector set
       has cases with S1 != S0 and D1 != D2, so that swapped selects show up.
     - The ``setup_hold`` bench (rows setup_dmux4_at_value,
       setup_dmux4_short, pulse_dmux4_at_value and pulse_dmux4_short at tt),
       which reads the values from the committed Liberty through ``make
       bench-values``, and the swapped-select fault
       (``tests/faults/selects_swapped.patch``), which signoff logic catches.
       The address setup and hold of the read path come with
       ``omber12t__dlut4_1``.
   * - 8
     - In this kit ``sf`` means fast nfet and slow pfet, the reverse of the
       usual reading. The corner of worst keeper leakage (sf, 1.95 V, 125 C,
       about 6 nA) and that of slowest evaluation (fs, 1.60 V, -40 C, 2.2 times
       slower than any locked point) were left out.
     - high
     - Two extra corners are in the locked specification (sf at 1.95 V and
       125 C, fs at 1.60 V and -40 C). The keeper and charge-sharing rows are
       judged at both 1.60 V and 1.95 V, and the keeper bench holds every M
       high apart from the addressed one.
     - The ``corners`` bench prints nfet and pfet drive at every corner and at
       -40, 25, 100 and 125 C, and ``scripts/check_corners.py``, run by
       ``make test`` after signoff, fails unless the n to p drive ratio is
       highest at sf and lowest at fs at every temperature. The ``keeper``
       bench holds ``omber12t__dmux4_1`` with each select's own D low and the
       other three high, at every corner at 1.60 and 1.95 V and -40 and 125 C
       (row keeper_dmux4), and ``make check-keeper``, run by ``make test``,
       compares it at sf, 125 C, 1.95 V with the leakage times the time over
       the capacitance of the dynamic node. The LUT cells' keeper and
       charge-sharing rows come with those cells.
   * - 9
     - Nothing precharges G0 to G3, the dlut4 nodes shared above Q0 to Q3. When
       three unselected legs connect about 7 fF of low node to the 6 fF
       dynamic node, it droops by 17 to 24% in the standard style, where 15% is
       allowed.
     - high
     - G0 to G3 each get a CLK-gated hvt pfet for precharge, included in the
       area goal. In the LECTOR style the bench watches N2 as well.
     - Comes with ``omber12t__dlut4_1``, ``omber12t__dlut4lector_1`` and the
       ``charge_share`` bench (spec rows ``share_dlut4`` and
       ``share_dlut4lector``).
   * - 10
     - Sized to its needs, a 0.35 um LCT gate takes a 0.63 um column, and every
       contact and pin to its right lands off the 0.46 um grid.
     - medium
     - Gates with L >= 0.35 um get two gate pitches (0.92 um), so the contacts
       on either side stay on the grid.
     - Generator unit test on column positions (ctest ``long_gate_columns``,
       input ``tests/cases/long_gate.sp``). signoff lef on a cell with a long
       gate comes with ``omber12t__dlut4lector_1``.
   * - 11
     - At the busiest cut of the dlut4, 9 or more of the 10 met1 signal tracks
       are in use. The M pins are left with a single met1 access point, and the
       block router has almost no met1 over the cell.
     - medium
     - li1 may also run horizontally in the row channel and along the taps.
       Cell met1 is limited to 6 tracks at any vertical cut, and the generator
       flags a cell over that limit.
     - Generator unit test of the met1 budget report (ctest ``met1_budget``)
       and signoff routed on the latch tile. The dlut4 case comes with
       ``omber12t__dlut4_1`` and the full tile.
   * - 12
     - Found by reading the plan. No planned cell lets one LUT's output drive
       another LUT's address. A dlut4 output passed through a dmux4 to the next
       tile's address input is low when CLK rises, so the predecoder decodes
       address 0 first.
     - high
     - A LUT with dual-rail addresses, and a dual-rail source for it, must be in
       the cell list before release. The connectivity check must also run on a
       netlist of two connected tiles.
     - Comes with the dual-rail-address LUT and its dual-rail source, and with
       the connectivity check on a two-tile netlist.
   * - 13
     - Found by reading the plan. Precharge ripples through a chain of dmux4
       cells, because a stage can only precharge once the Y of the stage before
       it has fallen. Liberty does not show this, so a CLK low phase too short
       for the chain passes timing.
     - high
     - The dmux4 Liberty gets a falling D to Y arc while CLK is low, a setup of
       D low before CLK rises, and a minimum CLK low width that covers full
       precharge of a chain.
     - The dmux4 Liberty's falling D to Y arcs, D setups and CLK
       ``min_pulse_width``, the ``setup_hold`` bench, and OpenSTA on a chain of
       four dmux4 in ``tests/chain_cases.sh``, which must report a violation
       with a CLK low phase 30% shorter than the ngspice chain needs and none
       30% over it, and a violation of the CLK pulse width 30% short of the
       Liberty's. ``make tile-sta`` fails unless every dmux4 D pin is timed
       and every dmux4 CLK pin's low pulse is checked with positive slack.
   * - 14
     - Found by reading the plan. Nothing checks that the dmux4 data inputs are
       low during precharge. An INV between a dlut4 output and a D input, or a
       static tile input on a D pin, would go through.
     - high
     - The tile connectivity check also requires every dmux4 D pin to be driven
       by a non-inverted domino output or by a tile input declared low while
       CLK is low.
     - The tile connectivity check fails on planted netlists with an INV
       between one dmux4's output and another's D input, and with an
       undeclared tile input on a D pin (``tests/test_check_connectivity.py``).
       The planted INV after a dlut4 output comes with ``omber12t__dlut4_1``.
   * - 15
     - Found by reading the plan. When Q_N is the output of the storage loop's
       own inverter, the latch's setup time depends on the load on Q_N.
     - medium
     - Setup and hold are measured with Q_N at its Liberty max_capacitance and
       the worst value is published, or Q_N is driven from an inverter outside
       the loop.
     - Replaced by row 16, which settles it by driving Q_N from outside the
       loop.
   * - 16
     - Publishing the latch setup measured with Q_N at its largest load (130 ps
       at 10 fF, against 20 ps at 0.5 fF) does not work either. signoff checks
       constraints at the light load and wants the latch to fail when the
       setup is cut by 30%, which a 130 ps figure never does there. Hold goes
       wrong the other way.
     - medium
     - Q and Q_N are each driven by an inverter of their own, outside the
       storage loop, so their loads no longer reach the loop. Setup and hold
       are published at the light load.
     - signoff arcs on ``omber12t__cfglatch_1`` (setup and hold probed at the
       published value and 30% short of it), and the second simulation of the
       setup with 10 fF on Q_N in ``scripts/check_figures.py``, which must
       agree with the published light-load value. It does not yet for D
       rising (85.2 against 96 ps), and the capture boundary of D rising
       still moves by 1.8 ps with the load, so the row stays open on
       ``signoff/pending``.
   * - 17
     - Four dmux4 in a chain take 545 ps to precharge at tt and 935 ps at sf,
       -40 C, 1.60 V, where the pfets are slowest. OpenSTA passes a 650 ps CLK
       low phase on the tt Liberty, yet at sf the last stage is still high at
       the end of the next evaluation with every data input at 0.
     - high
     - A ``chain`` bench runs at every corner, and the fabric's CLK low phase is
       taken from its worst figure (sf, -40 C, 1.60 V).
     - The ``chain`` bench at every corner, at -40, 25 and 125 C and 1.60 and
       1.95 V, with the row chain_dmux4_clk_low at most 1250 ps. On our
       extracted cell the worst point is ss, -40 C, 1.60 V, not sf ("dmux4
       benches", section "Chain"). The tile's clock constraint holds CLK low
       for 1.25 ns. OpenSTA's arrival through a chain of four dmux4 is
       compared with ngspice at tt in ``tests/chain_cases.sh`` (1.41 times,
       0.9 to 1.5 allowed).
   * - 18
     - Two dmux4 in a loop power up with both dynamic nodes low and both Y
       high. With CLK low the precharge pfet loses to the stack at every corner
       (212 uA at tt), so the loop never recovers. Random configuration bits
       before the configuration is written can close such a loop.
     - high
     - ``dlut4dr`` has clocked predecoders and so a foot. Every configured loop
       must pass through a footed cell (``dlut4``, ``dlut4dr`` or ``drsrc``),
       and CLK is held high from power-up until configuration ends.
     - The tile connectivity check fails on planted loops of one, two and
       three dmux4 and of two dmux4 through an INV
       (``tests/test_check_connectivity.py``). Fabric tile, section Start-up,
       states that CLK is held high from power-up until the configuration is
       written. The ``startup`` bench (row startup_dmux4) holds a closed loop
       of two ``omber12t__dmux4_1`` with CLK high from power-up, breaks it by a
       select write and releases CLK, at every corner. It also prints the two
       starts that the rule forbids.
   * - 19
     - signoff never reaches the falling D arc of the dmux4, because the
       ``legal`` rule forbids D high while CLK is low, and it simulates no
       constraint of a cell with its own ``vectors``. The arc measured 2 ns
       after CLK (121 ps) and the arc as signoff reaches it, with D falling at
       the CLK edge (166 ps), differ by 27%.
     - medium
     - The arc is characterised as signoff reaches it, with D falling at the
       CLK edge. The ``setup_hold`` bench covers the setup of D falling before
       CLK rises and the CLK low pulse width: the cell must read right at the
       published value and wrong 30% short of it.
     - signoff arcs on ``omber12t__dmux4_1``, whose falling D arcs are
       characterised with D falling at the CLK edge, and the ``setup_hold``
       bench rows for the D setups and the CLK low pulse.
   * - 20
     - The rail-pair check as first planned lets crossed rails through. Two
       dmux4 carrying A and A_N, with one data input taken from different tile
       inputs or with separate select latches, make ``dlut4dr`` read M0 | M1,
       or 0 whatever M holds.
     - medium
     - The check traces each address pair back to one source pair, and requires
       the two rails' dmux4 cells to share their select nets and to carry the
       same pair on every data input.
     - Comes with ``dlut4dr``, ``drsrc`` and the two-tile connectivity check,
       with two planted netlists that it must reject.
   * - 21
     - Under a ``legal`` rule that forbids a line high while CLK is low, signoff
       moves one input at a time and never raises a P and a Q line together,
       so Y of ``dlut4`` never rises and logic fails. On the dmux4 the same
       rule never lets the cell precharge, so the falling D arc of row 19 is
       never simulated.
     - high
     - ``dmux4``, ``dlut4`` and ``dlut4lector`` give their own vectors: for
       the dmux4 every select with its D at 0 and at 1, the other D inputs
       high while the selected one is low, and the D falling together with
       CLK. The ``setup_hold`` bench stands in for their constraints.
     - signoff logic (25 of 25 items, run on the configured vectors) and arcs
       on ``omber12t__dmux4_1``, with the vectors in ``signoff/omber12t.toml``.
       The dlut4 vectors come with ``omber12t__dlut4_1`` and
       ``omber12t__dlut4lector_1``.
   * - 22
     - CLIH at the ``dlut4`` pins holds every line high while CLK is low, a
       fight of 372 uA with Y wrong. It would go into Liberty as leakage, and
       signoff never simulates an illegal state.
     - high
     - Liberty leakage states are legal at each cell's pins. The paper's four
       states are set only in the ``sleep`` bench, at the read path's ports.
     - The dmux4's six states in ``char/omber12t__dmux4_1.char`` (CLK low with
       every D low, and CLK high with the selected D at 0 and at 1, for
       selects 0 and 3), judged by signoff arcs (leakage within a factor of
       1.35). The dlut4 states come with ``omber12t__dlut4_1``, and the sleep
       states with the sleep bench.
   * - 23
     - The address setup and hold published on ``dpdec2`` are checked by
       nothing. The predecoder's lines always end right, and the wrong read
       shows only in ``dlut4``, from 250 ps after CLK with 1 fF lines and from
       400 ps with 10 fF.
     - medium
     - Setup and hold are measured on the assembled read path with the
       lightest tile line load and published on ``dpdec2``.
     - Comes with ``omber12t__dpdec2_1`` and ``omber12t__dlut4_1``: the
       ``setup_hold`` bench on the read path.
   * - 24
     - P1 and P2 exchanged between the predecoder and the ``dlut4``, or the two
       groups exchanged, pass signoff logic, the routed LVS and the old
       connectivity rule, while most truth tables read wrong.
     - medium
     - The connectivity check traces P(i) to output i of the A, B predecoder
       and Q(j) to output j of the C, D predecoder.
     - Comes with ``omber12t__dpdec2_1`` and ``omber12t__dlut4_1``: two
       planted tile netlists that ``scripts/check_connectivity.py`` must
       reject.
   * - 25
     - The first re-derived goals (dlut4 43 sites, dpdec2 20) equalled the
       lower bounds of placement, below the routed widths, so the goals check
       could never pass.
     - medium
     - Goals from routed widths with an allowance: dlut4 44 sites, dlut4lector
       47 and dpdec2 22. The read path's ratio to five ``mux4_1`` is reported
       with the read bench.
     - Comes with ``omber12t__dpdec2_1``, ``omber12t__dlut4_1`` and
       ``omber12t__dlut4lector_1``: signoff goals, and the read bench's
       comparison with the kit.
   * - 26
     - The dmux4 area goal of 14 sites lies below the cell's lower bound of 15
       sites, so the goals check could never pass.
     - medium
     - Goal at the lower bound, 28.16 um² (15 sites).
     - signoff goals on ``omber12t__dmux4_1``, drawn in 15 sites (28.152 um²)
       since the generator folds the precharge and splits its column.
   * - 27
     - The latch's setup and hold were scalars from 50 ps edges, but with a
       1 ns GATE slew, D rising up to 76 ps after GATE's midpoint disturbs
       the stored 0.
     - high
     - Setup and hold are tables over both slews.
     - ``hold_cfglatch.sp`` in ``make check-figures``.

Cells
=====

Every cell is drawn by ``omber-gen`` from its family netlist in ``cells/`` at a
given drive, and is named ``omber12t__FAMILY_DRIVE``. The table lists the cells
of the first release. The inverter, the configuration latch and the domino
MUX4 are drawn so far. The others are on ``signoff/pending`` until they pass.

.. list-table::
   :header-rows: 1
   :widths: 28 32 20 20

   * - Cell
     - Function
     - Style
     - State
   * - ``omber12t__inv_1``
     - Y = !A
     - static
     - drawn, 3 sites
   * - ``omber12t__cfglatch_1``
     - D latch, transparent while GATE = 1, outputs Q and Q_N
     - static
     - drawn, 13 sites
   * - ``omber12t__dmux4_1``
     - Y = CLK & D[{S1,S0}]
     - standard dual-Vt domino
     - drawn, 15 sites
   * - ``omber12t__dlut4_1``
     - Y = CLK & M[{D,C,B,A}]
     - standard dual-Vt domino
     - not drawn yet
   * - ``omber12t__dlut4lector_1``
     - as ``dlut4``
     - LECTOR domino
     - not drawn yet

The inverter has one ``nfet_01v8`` of W = 0.65 um and one ``pfet_01v8_hvt`` of
W = 1.0 um, both of L = 0.15 um, and scales both widths with the drive. Its pin A
is on the li1 track at x = 0.69 um and Y on the track at x = 1.15 um.

Configuration latch
-------------------

``omber12t__cfglatch_1`` stores one configuration bit. D enters through a
transmission gate (``nfet_01v8`` on GATE, ``pfet_01v8_hvt`` on GN, the output of
the cell's own GATE inverter) onto the storage node S. A forward inverter makes
SB, and a clocked inverter (SB on the inner pair, GN and GATE on the outer pair)
closes the loop while GATE is low. Q is an inverter of SB and Q_N an inverter of
S, so neither output load reaches the loop, and setup and hold do not depend on
what Q and Q_N drive (design review row 16). The netlist declares its port
directions with a ``*.PININFO`` line, because D touches only diffusion and would
otherwise be taken for an output.

Every n device is 0.42 um wide and every p device 0.63 um. Equal widths let the
diffusion be shared along each chain, and the latch only ever drives a few gates
of the LUT and MUX cells.

The cell has 14 devices in 7 gate columns. Each row holds six nets of odd
degree (D, GN, SB, Q, Q_N and the rail), so it needs three diffusion chains and
two breaks, and the placer puts the n and p breaks on the same two column
boundaries. A break costs 0.92 um in our template, which gives 13 sites
(24.40 um²) against the 18.77 um² goal, the area of the kit's
``sky130_fd_sc_hd__dlxbp_1``. Even at the 0.52 um contact spacing that
difftap.3 allows, two breaks would need 4.78 um, more than the 4.60 um of ten
sites, so the goal stays open on ``signoff/pending`` until the p row can hold a
second diffusion strip or a latch with fewer devices is chosen.

Domino MUX4
-----------

``omber12t__dmux4_1`` is the routing mux of the fabric, a footerless dual-Vt
domino stage. While CLK is low the ``pfet_01v8_hvt`` precharge (0.84 um, drawn
as two fingers) pulls the dynamic node DYN high and Y is low. When CLK rises,
the selected data input may rise and discharge DYN through three
``nfet_01v8_lvt`` devices in series (0.65 um each): S1_N or S1 next to DYN, then
S0_N or S0, then D0 to D3 with their sources on VGND. The static selects sit
nearest DYN, so the internal nodes of the selected path precharge with it and
a data input that rises on an unselected leg never reaches DYN. The output
inverter (``pfet_01v8`` 1.26 um up, ``nfet_01v8`` 0.42 um down) drives Y, and a
0.42 um ``pfet_01v8_hvt`` keeper with its gate on Y holds DYN high through a
long evaluation.

The selects come as complementary pairs from the Q and Q_N of two
configuration latches, which saves two inverters. The cell has no clocked
foot, so every D input must be low while CLK is low, rise at most once while
CLK is high, and fall with or after the CLK fall. A D that is high during
precharge fights the precharge device through the selected stack. In the tile
every D pin comes from a non-inverted domino output or from a tile input
declared low while CLK is low, which ``scripts/check_connectivity.py`` checks.
Since the cell precharges only once its D has fallen, the precharge ripples
through a chain of dmux4 cells one stage at a time, and CLK must stay low long
enough for the whole chain (the ``chain`` bench). A loop made of dmux4 cells
alone never precharges, so the connectivity check rejects one, and CLK is held
high until the configuration is written (see the tile).

The 14 devices are placed in 15 sites (28.15 um², the goal is 28.16 um²), the
lower bound of the select tree: H0, H1, VGND and Y are of odd degree in the n
row, so its 11 gates need two diffusion chains and a break. The precharge and
the keeper each share a column with an lvt gate of another net, with the poly
cut in the row channel, which the 0.74 um between the rows allows (lvtn.9).

signoff is told ``precharge = "!CLK"``, the ``legal`` rule of complementary
selects and D low while CLK is low, and the cell's own vectors in
``signoff/omber12t.toml``, which change the selects only while CLK is low and
let the cell precharge with its high D falling at the CLK edge. The Liberty
figures at tt from ``make lib`` at the commit that brought the settled criterion
of the characteriser are:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - CLK to Y rise and fall, 0.12 ns slew, 6 fF (middle of the table)
     - 173.3 ps and 236.8 ps
   * - Setup of D falling before CLK rises
     - 124 to 125 ps
   * - Minimum CLK low pulse
     - 201 ps
   * - Pin capacitance of CLK, D0, S0 and S1
     - 1.90, 1.20, 1.98 and 1.21 fF

Verilog models
--------------

The Verilog model of a cell is its hand-written function in
``verilog/models/CELL.v`` with a ``specify`` block that ``omber-specify``
writes from the Liberty file. ``make verilog`` writes the full models into
``build/verilog/`` and ``make verilog-update`` copies them into ``verilog/``,
where signoff's ``rebuilt`` check compares them with the next build. The
generated files say so in their first line and must not be edited.

Every path delay is taken from the middle of its Liberty tables. The rise
delay is the ``cell_rise`` entry and the fall delay the ``cell_fall`` entry at
index (n - 1) / 2 of each index, counted from 0 and rounded down for an even
n. On the 5 x 5 tables of the characteriser that is the third input slew and
the third output load. The latch's setup and hold are tables over the GATE
and D slews, and each is written as the largest entry of its table, so that
the Verilog check holds at every slew the table covers. The hold of D rising,
for example, is written as 93 ps, its entry at 1 ns on GATE and 10 ps on D.
The dmux4 setups and every pulse width are scalars. For setup and hold, ``rise_constraint`` goes with the data pin
rising and ``fall_constraint`` with it falling. For a pulse width,
``rise_constraint`` is the high pulse and ``fall_constraint`` the low one.
Values are written in ns, the unit of the models' ``timescale``.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Liberty timing group
     - Verilog
   * - combinational, ``negative_unate``, A to Y
     - ``(A -=> Y) = (rise, fall);``
   * - ``rising_edge``, GATE to Q of the latch
     - ``(posedge GATE => (Q +: D)) = (rise, fall);``
   * - ``setup_falling`` and ``hold_falling`` of D against GATE
     - ``$setuphold(negedge GATE, posedge D, setup, hold);`` with the rise
       constraints, and the same for ``negedge D`` with the fall constraints
   * - ``min_pulse_width`` of GATE
     - ``$width(posedge GATE, rise);``, and ``$width(negedge GATE, fall);``
       where a fall constraint is given

A positive-unate arc is written with ``+=>`` and a non-unate one with ``=>``.
An edge arc takes its data pin and polarity from the latch or ff group, so
Q_N of the latch gets ``(Q_N -: D)``. A setup without a hold becomes
``$setup`` and a hold without a setup ``$hold``. A pulse width must be related
to its own pin and give at least one scalar constraint. Other timing types,
arcs with a ``when`` condition, and bus or bundle pins stop ``omber-specify``
with an error, as do an unreadable Liberty file, a missing table, a cell that is not
in the Liberty and a model without ``endmodule``. Nothing is written then.

Rules for the cells still to come
---------------------------------

A reading of the plan after its review found four gaps (rows 12 to 15 of the
design review). They are rules for the cells that are not drawn yet, and each
cell must meet its rule before its pending row goes.

- A LUT address must never come from a domino output, inside a tile or across
  tiles. A domino output is low when CLK rises, so the predecoder would decode
  address 0 first. The library needs a LUT with dual-rail addresses and a
  dual-rail source before a fabric can chain LUTs, and the tile connectivity
  check must run on a netlist of two connected tiles.
- A chain of ``dmux4`` cells precharges one stage after another, because a
  stage can only precharge once the D input from the stage before has fallen.
  Liberty must carry a falling D to Y arc while CLK is low, a setup of D low
  before CLK rises, and a minimum CLK low width that covers the precharge of the
  longest chain.
- Every ``dmux4`` D input must come from a non-inverted domino output or from a
  tile input that is held low while CLK is low. The tile connectivity check
  must reject a netlist with an inverter between a LUT output and a D input.
- The latch's setup and hold must be measured with Q_N at its Liberty
  max_capacitance, and the worst value published, or Q_N must be driven from an
  inverter outside the storage loop.

Fabric tile
===========

The tile in ``tile/`` is one logic tile of the fabric, as far as the cells
drawn so far allow. It holds 36 configuration latches on four word lines and
two ``omber12t__dmux4_1`` routing cells, each with two select latches of its
own. The LUT cells are not drawn yet, so the data inputs of both muxes are tile
inputs. ``make tile`` places and routes the netlist ``tile/omber12t_tile.v``
with OpenROAD (``tile/pnr.tcl``) and merges the cell GDS into
``build/tile/6_final.gds``, and signoff's ``routed`` check runs DRC and LVS on
the result.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 60

   * - Port
     - Bits
     - Direction
     - Use
   * - ``wl_in``
     - 5
     - input
     - word lines, 0 to 3 for the configuration rows and 4 for the select
       latches
   * - ``bl``
     - 9
     - input
     - bit lines
   * - ``clk``
     - 1
     - input
     - fabric clock
   * - ``mux0_in``, ``mux1_in``
     - 4 each
     - input
     - data inputs D0 to D3 of mux 0 and mux 1, low while ``clk`` is low
   * - ``q``, ``q_n``
     - 36 each
     - output
     - configuration bits and their complements
   * - ``mux_out``
     - 2
     - output
     - Y of mux 0 and mux 1
   * - ``VPWR``, ``VGND``
     - 1 each
     - inout
     - supplies, on the met4 straps

Configuration
-------------

A word line that is high makes its latches transparent, and each latch takes
the value of its bit line. Word line ``i`` (0 to 3) writes ``q[9i]`` to
``q[9i + 8]`` from bit lines 0 to 8. Word line 4 writes the four select latches
from bit lines 0 to 3. Each select latch drives a select pin from Q and its
complement from Q_N, so the muxes need no inverters of their own.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Latch
     - Bit line
     - Q drives
     - Q_N drives
   * - ``cell_0_11``
     - ``bl[0]``
     - mux 0 S0
     - mux 0 S0_N
   * - ``cell_0_12``
     - ``bl[1]``
     - mux 0 S1
     - mux 0 S1_N
   * - ``cell_3_11``
     - ``bl[2]``
     - mux 1 S0
     - mux 1 S0_N
   * - ``cell_3_12``
     - ``bl[3]``
     - mux 1 S1
     - mux 1 S1_N

Once configured, ``mux_out[m]`` is ``clk & muxm_in[2 * S1 + S0]``. For
example, with ``bl[0]`` = 1 and ``bl[1]`` = 0 written on word line 4, mux 0
passes ``mux0_in[1]`` while ``clk`` is high and holds its output low while
``clk`` is low. Each mux sees ``clk`` through two inverters of its own, so its
CLK pin follows ``clk`` and not its complement.

Start-up
--------

``clk`` must be held high from power-up until the configuration is written.
Before that the latches hold random values, and the random selects can close a
loop of muxes through the tile's outputs and the inputs of the tiles around it.
A dmux4 has no clocked foot, so two of them in a loop power up with both
dynamic nodes low and both outputs high. Once ``clk`` falls, each precharge
device fights an evaluate stack that the other mux holds on, and it loses at
every corner (about 210 uA at tt), so the loop never precharges (design review
row 18). No precharge device is on while ``clk`` is high, so nothing fights
then. The written configuration has no such loop, because the connectivity
check below rejects every loop of footerless cells that no clocked cell breaks,
and the first low phase of ``clk`` after configuration precharges every node.

Connectivity check
------------------

``scripts/check_connectivity.py`` reads a structural netlist of our cells and
a declaration of the tile inputs that are low while ``clk`` is low, and fails
on any of these:

* a domino output (dmux4 Y) that reaches an address or configuration pin
  (dmux4 S0, S0_N, S1 and S1_N, latch D and GATE), directly or through static
  cells such as INV (design review row 1);
* a dmux4 D pin that is not driven straight from a domino output or from a
  declared tile input. An INV between a domino output and a D pin holds D high
  during precharge, and so does a static tile input (design review row 14);
* a loop through a footerless domino cell that passes through no clocked cell
  (design review row 18).

``make tile-connectivity`` runs it on the tile, and ``make test`` counts it as
one project check. The declaration sits beside the netlist with the suffix
``.domino`` (``tile/omber12t_tile.domino``) and names one input port, or one
bit of a port, a line:

.. code-block:: none

   # tile inputs that are low while clk is low
   mux0_in
   mux1_in

The declaration is a file of its own and not a Verilog attribute, so that
OpenROAD reads the netlist unchanged. The script reads only the part of
Verilog that our netlists use: one module with an ANSI port list, ``wire``
declarations, and instances of our cells connected by name to single bits. It
stops with a one-line message and exit status 1 on anything else, on a cell
that its table does not hold, on a pin name that the cell does not have, and
on a net with two drivers or an input pin left open. Each rule breach gets a
line of its own that names the instance and pin, for example:

.. code-block:: none

   check_connectivity: mux_b.D0: domino data pin is driven by inverter.Y of omber12t__inv_1, which is domino output mux_a.Y through inverter; it must come straight from a domino output or a declared tile input
   check_connectivity: mux_a: footerless loop with no clocked cell: mux_a.Y drives mux_b.D1, mux_b.Y drives mux_a.D0

Every cell has a row in the table ``CELLS`` at the top of the script, which
gives its kind (static, latch, footerless or clocked) and the role of each pin.
A new cell gets its row there, and ``tests/test_check_connectivity.py`` checks
every library cell's row against the ports of its netlist in ``cells/``. The
planted netlists of ``tests/cases/connectivity/`` each break one rule.

Rows
----

``tile/pnr.tcl`` places the cells in name order (``cell_ROW_COLUMN``), row by
row, in abutted rows of equal width and with no gaps, so the instance names set
the rows. Row 0 is unflipped and every other row is flipped.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Row
     - Cells, left to right
     - Sites
   * - 0
     - bits 0 to 3, word-line inverters, bits 4 to 8, select latch on bl[0],
       two CLK inverters of mux 0, select word-line inverters 1 to 3
     - 10 x 13 + 7 x 3 = 151
   * - 1
     - bits 0 to 3, word-line inverters, bits 4 to 8, select latch on bl[1],
       mux 0
     - 10 x 13 + 2 x 3 + 15 = 151
   * - 2
     - bits 0 to 3, word-line inverters, bits 4 to 8, select latch on bl[2],
       mux 1
     - 10 x 13 + 2 x 3 + 15 = 151
   * - 3
     - bits 0 to 3, word-line inverters, bits 4 to 8, select latch on bl[3],
       two CLK inverters of mux 1, select word-line inverters 4 to 6
     - 10 x 13 + 7 x 3 = 151

The bit columns line up from row to row, and each mux sits in the row below or
above the CLK inverters and select latches it uses. Until the one-site FILL cell
exists, the inverter (3 sites) is the only cell that can pad a row, so the rows
can only be made equal when their widths agree modulo 3 sites. A latch
(13 sites) adds 1 to a row's width modulo 3 and the 15-site dmux4 adds nothing,
so every row carries ten latches, and the select word line is a chain of six
inverters split between rows 0 and 3, which keeps it non-inverting.

``make tile NUM_CORES=3`` on the tile of 60 cells printed
``pnr: 60 cells in 4 rows of 69.46 um, routed with no violations in 12.8 s, 12.8 s in all``,
and ``signoff run signoff/omber12t.toml --only routed -j 3`` passed all six
items of the routed check on that tile (every cell used, Magic and KLayout DRC
clean, LVS matching).

Timing
------

``tile/omber12t_tile.sdc`` gives two clocks that never run together, because
the configuration is written only while ``clk`` is held high.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Constraint
     - Value
   * - ``wl``
     - 20 ns period on ``wl_in``, bit lines 2 ns after the word line rises
   * - ``clk``
     - 4 ns period, high for 2.75 ns and low for 1.25 ns. The low phase is the
       chain bench's slowest precharge of four dmux4 (1106.0 ps at ss, -40 C,
       1.60 V) plus 10%, rounded up (row chain_dmux4_clk_low). It covers a
       chain of four dmux4 with 3 fF of wire on each hop, as the chain bench
       runs it. A chain with 20 fF on each hop reads wrong with a 1.25 ns low
       phase at ss and sf, -40 C, 1.60 V, so longer hops need a longer low
       phase.
   * - ``mux0_in``, ``mux1_in``
     - rise 0.3 ns after ``clk`` rises and fall as ``clk`` falls
   * - ``mux_out``
     - by the next rise of ``clk``
   * - ``q``, ``q_n``
     - by the next rise of ``wl``

``make tile-sta`` times the latch paths on the committed Liberty, with the
borrowing margin that the README's Build section explains, and the dmux4 paths.
CLK to Y of the dmux4 is a pair of edge arcs, so Y is data launched by ``clk``,
each falling D input is checked against the next rise of ``clk``, and every
dmux4 CLK pin gets a check of its low pulse (201 ps in the Liberty). The run
fails unless all eight dmux4 D pins are timed and every CLK pin's pulse check
has positive slack. With the 1.25 ns low phase it printed ``8 of 8 dmux4 D
pins timed, CLK low pulse slack 1.027 ns``. The 0.3 ns rise of the mux inputs
after ``clk`` is a figure of ours for a domino source in the same tile, not a
measured one.

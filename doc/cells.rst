Cells
=====

Every cell is drawn by ``omber-gen`` from its family netlist in ``cells/`` at a
given drive, and is named ``omber12t__FAMILY_DRIVE``. The table lists the cells
of the first release. Only the inverter is drawn so far. The others are on
``signoff/pending`` until they pass.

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
     - not drawn yet
   * - ``omber12t__dmux4_1``
     - Y = CLK & D[{S1,S0}]
     - standard dual-Vt domino
     - not drawn yet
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

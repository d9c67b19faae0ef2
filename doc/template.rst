omber12t template
=================

Every omber12t cell is 4.08 um tall and a whole number of 0.46 um sites wide.
The n devices sit in a diffusion row in the lower half and the p devices in a
row in the upper half, with VGND along the bottom edge and VPWR along the top.
Rows in a block are flipped alternately, so each rail is shared by two rows.
The generator reads all of these numbers, and the SKY130 rule values it builds
on, from ``template/omber12t.tmpl``.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Cell height
     - 4.08 um (12 met1 tracks)
   * - Site
     - ``unit12t``, 0.46 x 4.08 um
   * - met1 tracks
     - horizontal, pitch 0.34 um, offset 0.17 um
   * - li1 and met2 tracks
     - vertical, pitch 0.46 um, offset 0.23 um
   * - Power rails
     - met1 0.48 um wide centred on the cell edge, li1 0.17 um wide under it
   * - met1 signal tracks
     - y = 0.51 to 3.57 um (10 tracks)
   * - Cell met1 budget
     - 6 tracks at any vertical cut
   * - n diffusion row
     - y = 0.41 to 1.48 um
   * - p diffusion row
     - y = 2.22 to 3.68 um
   * - Gate pitch
     - 0.46 um, and a double column for L >= 0.35 um
   * - Diffusion to left and right edge
     - at least 0.135 um (half of difftap.3)
   * - nwell
     - from y = 2.04 um to 0.30 um above the top edge, and 0.19 um past each side
   * - Tap diffusion
     - 0.12 um either side of the rail centre
   * - Non-default Vt gate to left and right edge
     - at least 0.37 um

The outer two of the 12 met1 tracks lie under the rails, which leaves 10 for
signals. Pins are on li1, each on a li1 track and with at least two met1 access
points.

Gates and contacts
------------------

Gate columns sit on the li1 tracks (x = 0.23 + 0.46k um) and diffusion contact
columns halfway between them (x = 0.46k um, k >= 1). A poly contact sits on its
gate's column, so every poly contact and every input pin lands on a li1 track,
which is also a met2 track. The first contact column is at 0.46 um, so the
diffusion starts 0.335 um from the cell edge (the contact half width plus the
0.04 um enclosure of licon.5a). That is well inside the 0.135 um minimum that
keeps difftap.3 (0.27 um) between abutted cells. The inverter is the simplest
example: contacts at 0.46 and 0.92 um, its gate at 0.69 um, and a width of three
sites (1.38 um).

Poly contacts sit on the routing grid in the row channel between the diffusion
rows (1.48 to 2.22 um). The first choice is y = 1.87 um (licon from 1.785 to
1.955 um), which keeps licon.14 (0.19 um) to both rows. The poly pad is 0.33 um
wide and 0.27 um tall (licon.8 and licon.8a), and the li1 over the contact is a
0.33 by 0.17 um pad that reaches 0.08 um past the licon on both sides (li.5).
Two neighbouring gates 0.46 um apart cannot take contacts at the same height,
because their pads would be 0.13 um apart against poly.2 (0.21 um). The
generator then moves the second contact three grid rows (0.51 um) up or down,
into the part of the rows that short devices leave free, and keeps licon.14 to
every diffusion within reach. Columns are taken from left to right, and a
column that finds no height sends the search back to move the one before (an
XOR2 at drive 2 needs that, because its wide inverters leave only four heights).
Where no height fits, placement folds a device again (below), and the build
stops with an error only when that does not help either. In a NAND2 with
0.65 um n devices, for example, the two contacts land at 1.87 and 1.36 um.

A folded device puts gates of one net in neighbouring columns. Their pads may
then sit at different heights closer than poly.2, and they are joined by one
poly bar over both. Such a bar reaches past the pads of both columns, so it is
kept like a pad: at least 0.21 um from every pad and bar of another net, and
0.075 um from diffusion (poly.4). Where the bar would come too close, the second
pad moves instead to a height at least 0.21 um from the first, and li1 joins the
two as it joins any two terminals of a net. Without this check a NAND2 at drive
2 had a bar 0.13 um from the next column's pad. The li1 over two such pads is
0.13 um apart as well, against li.3 (0.17 um), so pads of one net two columns
apart either share a height, with li1 on the grid node between them, or sit at
least two grid rows apart.

A poly contact near the p row keeps 0.235 um from the p diffusion rather than
the 0.19 um of licon.14, because Magic also checks licon.9 with the psdm
enclosure of psdm.5a. Poly of one net that is not joined to a new pad, its
connector or its bars, directly or through other shapes, is kept poly.2 away
from them as if it were another net. Without that a LECTOR OR4 at drive 4 had a
bar 0.13 um from a pad of its own net.

Folding takes the fewest fingers that fit each row, so wide devices in both
rows can leave the channel only two heights 0.17 um apart. The NOR2 with an
inverter in ``tests/cases/generator/gdraw08.sp`` shows this at drive 2. Its n
fingers of 0.99 um and p devices of 1.40 um leave 1.70 and 1.87 um, and the
A and B pads in neighbouring columns need three rows between them. Placement
therefore runs the pad search on the order it keeps, and when a pad finds no
height it folds a device of that column or of its two neighbours into one
more finger and places the cell again. We take the finger with the least room
between its diffusion and the channel centre, and among equals the one whose
gate has more fingers in the other row, because its new finger can go into a
column that is there already. Each step is tried on that device alone and
together with every device of the same row, model, W and L, which fold alike
the first time and can then still share diffusion. The try where every pad
fits is kept, and of two such tries the narrower. No finger goes below the
least W of its model's bin, and no device past 4 fingers (``fold.max``). A
W that does not split evenly on the 5 nm grid is drawn as the nearest W that
does, with a note in the schematic, as in the first folding. The search is
the build's own, so a cell whose pads fit at the first folding is placed
exactly as before. In gdraw08 both p devices of the NOR2 go to two fingers of
0.70 um, and the cell takes 9 sites. The compound gate of ``gdraw17`` at
drive 2 folds all five of its 1.46 um p devices the same way and takes 14
sites (``make gentest`` at commit 7f8e409).

Split columns
-------------

After the n and p fingers of one gate net are paired into columns, an n finger
and a p finger that are left alone can share a column as a split column. Each
keeps its own gate, the poly is cut in the channel, and the column has two
poly contacts on its gate's track: the n pad below the p pad, each with a
connector to its own diffusion. Partners that share both diffusion nets are
joined first (the n and p of one transmission gate), then those that share
one, then any in order. A pair is joined only when two pads fit between the
fingers on the grid: the n pad keeps licon.14 above the n diffusion, the p pad
keeps 0.235 um below the p diffusion, and the pads are three rows (0.51 um)
apart for poly.2. For example a 0.65 um n finger and a 1.46 um p finger fit,
with the pads at 1.36 and 1.87 um, but a 1.0 um n finger and a 1.46 um p finger
do not.

Magic draws NPC 0.10 um around each poly contact and bridges two contacts
on a diagonal whose NPC is closer than npc.2 (0.27 um). In neighbouring
columns three rows apart the bridge reaches about 0.27 um sideways and 0.07 um
up and down past the gap between them. The pad search therefore keeps the NPC
of every other contact 0.27 um from the gap grown by 0.27 um sideways and
0.135 um up and down, unless that contact joins one of the two. Without this a
domino OR8 at drive 4 had two such bridges 0.19 um apart across a column.

Two split columns side by side would need four pads in one stretch of
channel, so they are only kept when both their gates match. The pads of a
split column and of its neighbours take no NPC bridge at all. They are either
at one height or keep 0.27 um between their NPC on the diagonal. Placement
then runs the pad search, first
on each split column with two columns either side and then on the whole
cell. A split column that leaves any pad without a height is undone, its two
fingers stay in columns of their own, and the columns are ordered again. The
placement search below may also pair fingers of different gates where the two
pads fit, and its split columns go through the same checks. It does so in the
first round only, so that a cell takes a few rounds at most. Split columns
are turned off with ``PlaceOptions::split``.

An undone split column can leave a cell wider than its lower bound, because
its two fingers then need columns of their own. Placement therefore tries such
a cell again with split columns kept apart. The diffusion breaks between two
neighbouring split columns unless the gates of both rows match, in the exact
order, in the search and in the column positions alike, so the search no
longer counts on a pair that the pad check will undo. The cell is placed this
way as it is folded, and once for each device of an undone split with one
more finger, within ``fold.max`` and the least W of its model, since a narrower
finger leaves the pads beside it more room. The narrowest of these whose pads
all fit replaces the first placement only when it is narrower
(``Placement::narrowed``). When a narrowed placement leaves nets open, the
generator routes the placement it replaced at the same seed and width before
it moves on. ``PlaceOptions::narrow`` turns the narrowing off.

The domino MUX4 (``cells/dmux4.sp``) shows both parts. Its 0.84 um precharge
in a split column leaves the lvt columns beside it no pad height, because
their pads must keep 0.235 um from its diffusion and take no NPC bridge next
to a split column. The first pairing also puts both hvt pfets over S1 and
S1_N, which share DYN and so sit side by side in any one chain of the select
tree. Both splits were undone and the cell took 17 sites. Placed again, the
precharge is drawn as two fingers of 0.42 um, and the keeper and both
precharge fingers take split columns over the select tree with two columns
between them. The cell then takes its lower bound of 15 sites. Of the
generator test cells, ``gdor4`` and ``gdor8`` at every drive except
``gdor8_2``, ``glector4_4`` and ``glector8_1`` became one to two sites
narrower, and the rest kept their width (``make library`` and ``make gentest``
at commit 5e34e36).

Diffusion contacts are stacked at a pitch of 0.34 um and centred in the
diffusion, with licon.5c (0.06 um) at the ends. The li1 column over a stack
reaches 0.08 um past its first and last contact (li.5), and stacks stop short of
the five grid rows of the channel (y = 1.53 to 2.21 um), so li1 can always cross
between the rows there.

Column order
------------

Fingers of one gate net pair into columns, an n finger over a p finger, and the
placer then chooses the order of the columns and which way round each finger
sits. Two neighbouring fingers share a contact when they meet on one net and
have the same W and model. Otherwise the diffusion breaks, which costs 0.92 um
(two sites), and an order is judged first by the cell width this gives and then
by its wiring. The wiring is the sum of the net spans plus 8 times the most nets
that cross any one column boundary. A finger's diffusion nets count at the two
sides of its column and its gate at the column, in half columns, and VPWR and
VGND do not count. For example, an inverter chain placed stage by stage has
every internal net within two columns, while the same chain with its first stage
moved to the far end has the net after it span the cell.

Below 12 columns an exact search finds the order with the fewest breaks, and a
search for wiring starts from it and never ends wider. Fewest breaks is not
quite least width (a column with a finger in one row only still takes a gate
pitch), so the search finds 15 sites for gdor4 at drive 1 where the exact order
takes 17 (``make gentest`` at commit 37ec817, against omber-gen at f387c81).
Larger cells start from their repeated slices. Nets with more than four device
diffusions (the rails, the dynamic node, a shared node such as G0 of the LUT)
are set aside, and the columns that the remaining diffusion nets join form the
slices, so that each leg of a wide OR is a slice of two columns. Slices with the
same sequence of model, W, gate length and gate role (a gate net of the slice
alone, or shared) repeat each other. The first of them gets its order from a
short search, the rest take the same order, and they are laid side by side, each
turned to share its end with the one before. The search then improves the whole
row.

The search is simulated annealing with a fixed number of moves, 1500 for every
column, so its result depends on the seed alone. A move reverses a run of
columns (which turns every finger in it and keeps their sharing), moves a run
elsewhere, swaps two columns, turns one finger, moves a run next to a finger it
can share with, or swaps the p fingers of two columns of one gate. One half
pitch of width weighs 1000 against the wiring, and the temperature falls from
500 to 0.5, so a move that adds a break is almost never taken while the wiring
still settles. The best order seen is kept. The width it counts leaves out the
moves for threshold implants, so the placer keeps the starting order where those
moves would make the result wider.

The generator retries a cell that does not route with seeds 2, 3 and 4. On the
first try a small cell keeps the exact order where the search finds none
narrower, blind to wiring as it is, because the library cells were characterised
in it and the router finished gaoi21 and gtglatch at drive 2 in that order and
not in the orders of least wiring. Seeds 1 and 2 weigh every net alike, and
later seeds weigh each net's span by 1 to 3 at random, which gives another order
of the same width. After that the generator adds an empty column, which keeps
one site of free space between the contacts on its two sides. It goes to the
boundary that the most nets cross, and among equals to the one where the cell
widens least: a site where the diffusion breaks already, three sites where it is
shared.

The route report gives the lower bound that the cell is measured against: the
width that the fuller row needs alone, with its edges, its gates and one break
for every diffusion chain past the first. A row needs at least half as many
chains as its diffusion graph (nets joined by fingers of one W and model) has
nets of odd degree, and one for each part of that graph without any. In the run
of ``make gentest`` at commit 37ec817 the LUT4 test cell (92 devices) took 88
sites against a bound of 84. The greedy order that the search replaced gave it
114 sites (omber-gen at commit f387c81).

Rails and taps
--------------

Each rail is met1 with li1 under it and one mcon a site. Every cell carries a
p-tap band from y = -0.12 to 0.12 um about VGND and an n-tap band from 3.96 to
4.20 um about VPWR, across its whole width, with one tap contact and one mcon a
site at x = 0.23 + 0.46k um. The top of the n-tap band keeps difftap.10 (0.18 um
nwell enclosure) to the nwell top at 4.38 um. Both bands keep difftap.3 to the
diffusion rows. The nwell edge at 2.04 um keeps difftap.8 (0.18 um) to the p row
and difftap.9 (0.34 um) to the n row.

Because every cell is tapped, a block needs no tap cells for latch-up, and a
single cell can pass Magic's full DRC on its own (nwell.4, LU.2 and LU.3
included). The bodies are tied inside the cell, so VPWR and VGND are the only
supply ports. The TAP cell that comes later is a one-site tie for stretches of
fill, and FILL is a one-site nwell and rail filler that lets a placer leave
gaps.

Layers that Magic derives
-------------------------

We do not draw nsdm, psdm, hvtp, lvtn, npc or areaid.sc. Magic derives them from
the device and diffusion types when it writes GDS. The n devices and the hvt p
devices of a cell are drawn as Magic's standard-cell types ``scnmos`` and
``scpmoshvt``, which also give areaid.sc over the cell. The other flavours use
Magic's ordinary device types.

Magic grows an implant 0.125 um past its diffusion. With diffusion 0.335 um from
the edge, the implant stays 0.21 um inside it, and two abutted cells leave
0.42 um between their implants, which keeps nsdm.2 and the psdm spacing
(0.38 um). The template asks for implants that reach the cell edges. We meet
that in the sense that no implant spacing error can appear at an abutment, but
note that the implants are derived and are not drawn to the edge.

Routing inside the cell
-----------------------

The generator routes on a grid of 0.23 um in x (the gate and contact columns) by
0.17 um in y (half the met1 pitch). li1 wires are 0.17 um wide and centred on
grid lines. Two neighbouring grid lines are too close for two nets (0.06 um
apart in x, and touching in y), so a used point blocks the neighbouring grid
points for other nets. Two lines apart the gap is 0.29 um in x and 0.17 um in y,
which meets li.3 (0.17 um). Every wire the router lays is therefore legal by
construction, and signoff's DRC checks it. The one exception is a pin access
point that the router reaches over met1, which leaves a single li1 square of
0.029 um2 under the mcon against li.6 (0.0561 um2). The drawing gives such a
square one neighbouring grid point that no other net comes near. The LECTOR
OR4 at drive 1 with split columns had one.

li1 runs vertically on the tracks and horizontally in the row channel and just
inside the rails. met1 is used only where li1 cannot finish a net, because every
met1 track a cell takes is lost to the block router above it. A cell may use at
most 6 of the 10 signal tracks at any vertical cut, which leaves at least four
for the block router over every cell and keeps a second access point on every
pin. The generator reports a cell that needs more. The design review (row 11)
found that the dlut4 would otherwise take 9 of the 10 tracks at one cut.

The router negotiates congestion in the manner of PathFinder. li1 and met1 are
two layers of one graph, with an mcon as the step between them, and each net is
searched with A* from its tree so far to the nearest terminal it has not yet
reached. A grid point costs its base length times one plus its history, times
one plus the present factor for every other net within its spacing halo. Nets
in conflict are ripped up and routed again each round. The present factor
starts at 0.5 and grows by 1.5 times a round up to 32, and history grows by one
at every point still in conflict at the end of a round. All multipliers are at
least one, so the distance estimate of the search stays a lower bound. A met1
wire that opens a new track in a column already at the budget counts as one
more conflict, so the budget is negotiated like any other resource.

Nets that span a third of the cell or more (24 grid columns at least) get a
met1 track over their span before routing starts, and other nets pay three
times the cost to use it. At most half the budget is reserved at any column.
This keeps the predecode lines, the dynamic node and CLK of the wide cells on
one straight track each.

The router stops when no conflict is left, when 20 rounds in a row have not
beaten the fewest conflicts seen so far, or at ``route.rounds`` (50). It then
goes back to the round with the fewest conflicts and leaves the most crowded
nets open until none is left. Open nets are written to ``build/gen/CELL.route``
with the reason the router stopped, so the cell fails LVS and the open nets go
on ``signoff/pending``.

Threshold flavours
------------------

The p row defaults to ``pfet_01v8_hvt`` and the n row to ``nfet_01v8``. Devices
of any other flavour (``nfet_01v8_lvt``, ``pfet_01v8``, ``pfet_01v8_lvt``) are
grouped into islands of like flavour. The spacings below are measured from gate
to gate, in every direction.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Rule
     - Spacing
     - Between
   * - hvtp.4, lvtn.3a
     - 0.36 um
     - FETs of different Vt implant
   * - lvtn.3b
     - 0.415 um
     - FETs of different Vt implant, in the source-drain direction
   * - lvtn.9
     - 0.74 um
     - an lvt device and an hvt pfet

Vertically, the rows are 0.74 um apart, so an lvt nfet may sit directly under an
hvt pfet. Along a row, two 0.15 um gates in neighbouring columns are only
0.31 um apart, so the placer never lets devices of different flavour share a
diffusion. It ends the diffusion and starts the next island two contact columns
later, which puts the gates 1.38 um apart (1.23 um between gate edges) and
meets all three rules. A change of flavour therefore costs a diffusion break,
and the ordering that minimises breaks also groups like flavours.

The placer still checks every rule of the table for each gate against every gate
already placed, in its own row and across the channel, with the distance taken
as the larger of the horizontal and vertical gaps between gate edges. hvtp.4
applies between pfets only. Islands of one flavour must either merge in the GDS
(Magic grows each implant 0.18 um past its gate and closes gaps up to 0.37 um) or
stay hvtp.2 or lvtn.2 (0.38 um) apart. A gate that breaks a rule moves right by
one site at a time, and an n and p gate of one column that break a rule across
the channel stop the generator with an error. With the template's values no
gate has to move. The checks matter when a value of the template changes, and
the unit tests move each rule one 5 nm step past the distance that the grid
gives.

Across a cell edge, every non-default device keeps its gate at least 0.37 um
from the left and right edges. Two such gates in abutted cells are then at
least 0.74 um apart, the largest of the three spacings, whatever the flavours
and whichever way the cells are mirrored. The grid already keeps every gate at
least 0.615 um from the edge, because the first gate column is at 0.69 um. The
placer moves a first gate or widens the cell by a site where a template would
leave less. The rule therefore costs no area, and an hvt pfet next to the edge also gives its share of lvtn.9. Between
rows, flipped cells put their n rows 0.82 um apart across VGND and their p rows
0.80 um apart across VPWR. Every abutment is therefore legal for any mix of
flavours.

The models set two more limits: ``pfet_01v8_lvt`` needs L of at least 0.35 um,
and every ``*_lvt`` device needs W of at least 0.42 um.

Long gates
----------

A gate of L >= 0.35 um takes a 0.92 um column, two gate pitches. From contact
centre to contact centre it needs only 0.63 um (0.35 um of gate, 0.055 um of
licon.11 on each side and the 0.17 um contact width), but a 0.63 um column
would move every later contact 0.17 um off the 0.46 um grid, and every pin with
it (design review, row 10). For
example, after a contact at 0.46 um and a long gate, the next contact is at
1.38 um rather than 1.09 um.

Input limits
------------

The generator refuses input it cannot draw before it converts any length to
Magic's 5 nm units, and names the file, line and value at fault. Every pitch,
height, width and rule value of the template must be a positive number on the
5 nm grid, and the counts must be whole numbers in range (``fold.max`` 1 to 64,
``met1.budget`` 1 to 100, ``route.rounds`` 0 to 1000, ``cell.tracks`` 1 to
100). The values must also fit together. The cell height must be
``cell.tracks`` times the met1 pitch, and the n row, the p row and the signal
band must lie in that order inside the cell. A device's W may not pass
``device.max_w`` (100 um, the widest model bin) and its L may not pass
``device.max_l`` (1.0 um, the longest gate we draw in a 12-track cell). L must be
a multiple of 10 nm, so that a gate centred on its column has both edges on the
grid. Expressions nest at most 64 levels deep. On the command line ``--repeat``
takes 1 to 1000 and ``--max-rounds`` 0 to the template's ``route.rounds``. A
write that fails removes every file and folder that the run had started.

Names that become file names (the subckt name and the cell name made from it)
may hold only ASCII letters, digits and underscores, and a cell name must leave
every view's file name within 255 bytes. Device names are ASCII as well. The
netlist and the template are read up to 1 MiB and must be UTF-8 text without
NUL or control bytes. A device may give ``w`` and ``l`` once each, a template
key the generator does not know is an error, and numbers on the command line
are plain decimals (``--drive 0x2`` is refused).

The ``.PININFO`` directions are checked against the devices, so that the LEF
and the ``.mag`` never carry a swapped direction. VPWR and VGND must be ``B``.
A pin that reaches only gates must be ``I``, and an ``O`` or ``B`` pin must reach
at least one source or drain. An ``I`` pin may not be tied straight to a rail
through one device. A pin that reaches only the source or drain of pass
devices (the D input of a latch, the data inputs of a TG multiplexer) may be
``I``, ``O`` or ``B``.

Exit status
-----------

Every run writes three views of one cell: the layout in ``mag/``, the
schematic in ``schematic/`` and the route report in ``gen/``. The exit status
tells the build how the run ended.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Status
     - Meaning
   * - 0
     - Every view is written and every net is routed.
   * - 1
     - Bad input or a failed write. The message names the cause, and the
       output folder is left as it was, with the views of an earlier run
       in place.
   * - 2
     - Bad command line. ``omber-gen --help`` prints the usage.
   * - 3
     - Every view is written, but some nets are open. They are named on
       standard error and listed in the route report.

The build lets status 3 through and stops on any other failure, because open
nets are judged afterwards by ``scripts/check_opens.py``, which matches each
one against the pending list, and by signoff.

Placing cells in a block
------------------------

Cells are placed in abutted rows. The nwell extends 0.19 um past each side of a
cell, so a gap of n sites between two cells leaves 0.46n - 0.38 um between their
nwells. For one, two and three sites that is 0.08, 0.54 and 1.00 um, all below
nwell.2a (1.27 um), so gaps of one to three sites are illegal. Four sites leave
1.46 um. Until FILL exists, blocks are placed with abutted rows and no gaps
inside a row.

dmux4 benches
=============

The benches of ``omber12t__dmux4_1`` are plain ngspice decks in ``benches/``
that signoff runs on the extracted netlist at every corner of the locked
specification and at every point of a row's ``at`` list. They instantiate the
cell by name, take the supply from ``vdd``, and print each figure as
``name = number``. Every deck uses one ngspice thread and no random source.

The figures below come from ``signoff run signoff/omber12t.toml --only spec -j 2``
at commit abe5859, on the layout drawn at that commit (15 sites) and extracted
by ``signoff extract``. The spec check, which also runs the corners and
``setup_hold`` benches, took 230 s on two cores.

Keeper
------

The dynamic node is precharged until 2 ns, CLK then rises and the cell
evaluates for 10 us with every leg off. The selected D stays low and the other
three D inputs rise 100 ps after CLK, as domino outputs on the same clock
would. That is the leakiest pattern: three off devices then stand between DYN
and a node at VGND with nearly the whole supply across them. They are the
selected data device below the selected path, the sibling select device of the
selected half, whose E node is discharged, and the select device of the other
half, whose H node is discharged through its conducting S0 device.

The select tree is symmetric, so all four selects leak through the same three
devices and differ only by the layout around them. We run one cell for each
select in the same deck and report the largest droop. At sf, 125 C, 1.95 V,
select 1 droops most (34.5 uV) and select 3 least (32.7 uV). The figure
``keeper.dmux4_droop_pct`` is the largest droop of DYN below VDD over the 10 us
after CLK rises, in % of VDD, and ``keeper.dmux4_y_peak_pct`` the largest rise
of Y. The D edges move DYN by a few microvolts, which the 20 ns steps of the
long run do not resolve, so the first 5 ns of evaluation run again with 5 ps
steps and the long run is read from 7 ns on. The default gmin of 1e-12 S is
lowered to 1e-15 S. On the 17-site cell at sf, -40 C, 1.95 V the default drew
12 pA out of DYN, where the off devices leaked 0.44 pA.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - keeper_dmux4
     - at most 10% of VDD
     - 0.0042%
     - sf, 125 C, 1.60 V

At sf, 125 C, 1.95 V the droop is 0.0018% of VDD (35 uV), about 5,600 times
below the limit. The Y peak of 0.22 to 0.49% is coupled from the CLK edge.
Every droop in the table is at or near the resolution of the long run, whose
trapezoidal steps ring on this node. At -40 C, where the leakage is far too
small to droop the node measurably, the long run still reads 11 to 55 uV (up
to 0.0034% of VDD), and the worst figure, 67 uV at sf, 125 C, 1.60 V, is of the
same size.

.. list-table::
   :header-rows: 1

   * - corner
     - temp (C)
     - VDD (V)
     - DYN droop (% of VDD)
     - Y peak (% of VDD)
   * - tt
     - -40
     - 1.6
     - 0.00068
     - 0.32
   * - tt
     - -40
     - 1.95
     - 0.0018
     - 0.26
   * - tt
     - 125
     - 1.6
     - 0.0011
     - 0.43
   * - tt
     - 125
     - 1.95
     - 0.0014
     - 0.37
   * - ss
     - -40
     - 1.6
     - 0.003
     - 0.35
   * - ss
     - -40
     - 1.95
     - 0.00082
     - 0.3
   * - ss
     - 125
     - 1.6
     - 0.0039
     - 0.49
   * - ss
     - 125
     - 1.95
     - 0.0014
     - 0.44
   * - ff
     - -40
     - 1.6
     - 0.0014
     - 0.28
   * - ff
     - -40
     - 1.95
     - 0.0019
     - 0.22
   * - ff
     - 125
     - 1.6
     - 0.0019
     - 0.39
   * - ff
     - 125
     - 1.95
     - 0.0024
     - 0.34
   * - sf
     - -40
     - 1.6
     - 0.0034
     - 0.3
   * - sf
     - -40
     - 1.95
     - 0.0006
     - 0.26
   * - sf
     - 125
     - 1.6
     - 0.0042
     - 0.4
   * - sf
     - 125
     - 1.95
     - 0.0018
     - 0.35
   * - fs
     - -40
     - 1.6
     - 0.0012
     - 0.34
   * - fs
     - -40
     - 1.95
     - 0.0016
     - 0.26
   * - fs
     - 125
     - 1.6
     - 0.00043
     - 0.48
   * - fs
     - 125
     - 1.95
     - 0.0014
     - 0.4

Keeper hand calculation
~~~~~~~~~~~~~~~~~~~~~~~

A node that leaks a current I from a capacitance C droops by I*t/C over a time
t when nothing holds it. ``make check-keeper`` (``scripts/check_keeper.py``)
checks the keeper bench against that at sf, 125 C, 1.95 V. It writes a copy of
the extracted cell without its keeper, with DYN brought out as a port, and runs
``tests/figures/keeper_dmux4.sp`` with select 1 and the keeper bench's pattern
on three instances:

.. list-table::
   :header-rows: 1

   * - Instance
     - Gives
   * - the copy, inputs at their evaluation levels, DYN held at VDD
     - I from the operating point (the net current out of DYN), and C from the
       imaginary part of DYN's admittance at 10 MHz
   * - the copy through precharge and evaluation, DYN held at VDD by a switch
       until 1 us and then left floating
     - the droop over the next 50 ns, when the internal nodes have settled
   * - the cell itself
     - the keeper's droop over 10 us of evaluation

The check passes when the floating droop lies within 20% of I*t/C, so an error
of a factor of 2 in the current, the capacitance, the window or the node shows.
The window must give a droop of 0.2 to 5% of VDD, small enough that the leakage
hardly changes over it. A missing or garbled result fails the check, as does an
ngspice error. ``make check-keeper`` at commit abe5859, on the 15-site
extracted netlist with sha256 bbb50287a7fb, printed:

.. code-block:: text

   keeper: sf, 125 C, 1.95 V, select 1: leakage out of DYN 2.786 nA, DYN capacitance 5.129 fF, window 50 ns
   keeper: I*t/C 27.16 mV, droop without the keeper 27.05 mV, ratio 0.996, allowed 0.8 to 1.2  ok
   keeper: with the keeper DYN droops 0.04063 mV (0.00208% of VDD) over 10 us, where I*t/C without it would be 5.43 V

Without the keeper, 2.79 nA would take the 5.13 fF node down by the whole
supply in 3.6 us. The keeper supplies the same current with 41 uV across it.
Of the 5.13 fF, the extracted capacitors on DYN give 2.29 fF, and the output
inverter's gates and the drains on DYN the rest.

Read
----

The read bench holds the cell beside the configuration latch and counts wrong
outputs as ``read.dmux4_errors``. CLK has a period of 3.6 ns, high for 1.8 ns.
Each select is set 0.4 ns after CLK falls, while every D is low, and gets three
cycles: its own D at 1, at 0, and at 0 with the other three D inputs at 1. A D
input rises 100 ps after CLK and falls with CLK. Y carries 5 fF and is checked
at the end of every precharge (low) and every evaluation (the selected D), 24
checks in all. A value within 10% of the rail is right. Right values are
counted, so a check past the end of a short run counts as wrong. On the
17-site cell at fs, -40 C the count was 4 with S0 and S1 exchanged at the cell,
and 1 with D0 held low.

The row read_dmux4 is met with 0 at every corner at -40, 25 and 125 C.

Chain
-----

Four cells form a chain with select 0 on every stage. Stage k's D0 is stage
k-1's Y, D1 to D3 are low, and each Y carries the next D0 and 3 fF of wire, the
last one 5 fF. The first D0 rises once CLK has reached VDD and falls with CLK.
CLK edges take 100 ps from rail to rail, and every time is taken from the 50%
point of CLK.

The figure ``chain.dmux4_evaluation_ps`` runs from the CLK rise to the last Y
rise, and ``chain.dmux4_precharge_ps`` from the CLK fall to the last Y fall.
A footerless stage precharges only after its D has fallen, so the precharge
ripples through the chain. ``chain.dmux4_clk_low_ps`` is the least CLK low
phase after which the next evaluation, with every data input at 0, keeps the
last Y within 10% of VDD of VGND from the CLK rise to the end of the
evaluation. The control block finds it by bisection between 0 and 3 ns in 12
steps (0.7 ps), after checking that 3 ns passes and 0 fails. The upper end of
the last bracket is printed. A stage left partly precharged discharges partly
in the next evaluation, so the last Y's peak grows steadily as the phase
shortens. At ss, -40 C, 1.60 V it is 4.6% of VDD at 1125 ps, 9.7% at the
figure, 11% at 1102 ps, 24% at 1078 ps and 58% at 1031 ps.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - chain_dmux4_evaluation
     - none (stretch)
     - 1077 ps
     - ss, 125 C, 1.60 V
   * - chain_dmux4_precharge
     - none (stretch)
     - 1052 ps
     - sf, -40 C, 1.60 V
   * - chain_dmux4_clk_low
     - at most 1250 ps
     - 1106.0 ps
     - ss, -40 C, 1.60 V

The worst point is ss, -40 C, 1.60 V, at 1106.0 ps. The row
chain_dmux4_clk_low and the tile's clock constraint both allow 1250 ps of CLK
low. That value was set on the 17-site cell from its worst figure, 1116.9 ps,
with 10% for clock skew between the stages, rounded up to the next 50 ps. The
15-site cell needs 10.9 ps less, and the same rule gives 1216.6 ps, which
rounds up to 1250 ps again, so the figure fits the row and the tile's 1.25 ns
with 144 ps to spare. It covers a chain of four dmux4 with 3 fF of wire on
each hop, as the chain bench runs it. A chain with 20 fF on each hop reads
wrong with a 1.25 ns low phase at ss and sf, -40 C, 1.60 V, so longer hops
need a longer low phase.

The design review expected the slowest point at sf, -40 C, 1.60 V (about
935 ps with its own sizes). On our extracted cell sf there needs 1098.6 ps,
only 7.3 ps less than ss, and its last Y falls latest of all points (1052
against 1046 ps at ss).

.. list-table::
   :header-rows: 1

   * - corner
     - temp (C)
     - VDD (V)
     - evaluation (ps)
     - precharge (ps)
     - least CLK low (ps)
   * - tt
     - -40
     - 1.6
     - 795
     - 775
     - 820.3
   * - tt
     - -40
     - 1.95
     - 583
     - 515
     - 550.0
   * - tt
     - 25
     - 1.6
     - 832
     - 710
     - 761.0
   * - tt
     - 25
     - 1.95
     - 623
     - 498
     - 538.3
   * - tt
     - 125
     - 1.6
     - 880
     - 614
     - 673.1
   * - tt
     - 125
     - 1.95
     - 679
     - 460
     - 508.3
   * - ss
     - -40
     - 1.6
     - 971
     - 1046
     - 1106.0
   * - ss
     - -40
     - 1.95
     - 686
     - 642
     - 685.5
   * - ss
     - 25
     - 1.6
     - 1018
     - 980
     - 1047.4
   * - ss
     - 25
     - 1.95
     - 738
     - 642
     - 692.9
   * - ss
     - 125
     - 1.6
     - 1077
     - 874
     - 955.8
   * - ss
     - 125
     - 1.95
     - 807
     - 621
     - 683.4
   * - ff
     - -40
     - 1.6
     - 671
     - 583
     - 620.4
   * - ff
     - -40
     - 1.95
     - 512
     - 411
     - 440.2
   * - ff
     - 25
     - 1.6
     - 695
     - 538
     - 580.1
   * - ff
     - 25
     - 1.95
     - 540
     - 397
     - 430.7
   * - ff
     - 125
     - 1.6
     - 727
     - 474
     - 522.2
   * - ff
     - 125
     - 1.95
     - 580
     - 370
     - 409.4
   * - sf
     - -40
     - 1.6
     - 768
     - 1052
     - 1098.6
   * - sf
     - -40
     - 1.95
     - 561
     - 625
     - 659.9
   * - sf
     - 25
     - 1.6
     - 781
     - 901
     - 949.2
   * - sf
     - 25
     - 1.95
     - 590
     - 587
     - 624.8
   * - sf
     - 125
     - 1.6
     - 810
     - 734
     - 785.2
   * - sf
     - 125
     - 1.95
     - 634
     - 531
     - 575.0
   * - fs
     - -40
     - 1.6
     - 876
     - 605
     - 658.4
   * - fs
     - -40
     - 1.95
     - 627
     - 427
     - 465.8
   * - fs
     - 25
     - 1.6
     - 932
     - 569
     - 629.1
   * - fs
     - 25
     - 1.95
     - 677
     - 416
     - 460.7
   * - fs
     - 125
     - 1.6
     - 993
     - 486
     - 559.6
   * - fs
     - 125
     - 1.95
     - 745
     - 366
     - 423.3

Start-up
--------

Two cells form a loop: each Y drives the other's D0, select 0 on both, the
unused D inputs low, 5 fF on each Y. The supply ramps from 0 over 1 us and every
latch output follows it. A configuration that is still random can leave such a
loop with both dynamic nodes low and both Y high, so the bench starts every
corner from that state: cell a reads D3 until 1.3 us and D3 is pulsed high
while CLK is held, after which cell a reads D0 and the loop is closed.

In the held pair CLK follows the supply until 1.6 us, as the start-up rule
asks. Cell a's select latch is written at 1.5 us, which moves it to D1, tied
low, and breaks the loop. CLK then toggles with a period of 4 ns, low first.
``startup.dmux4_loop_errors`` counts wrong values at ten checks: both Y high
just before the release (which shows that the loop did close), and both Y low
at the end of each of the next four phases. The row startup_dmux4 is met with 0
at every corner at -40, 25 and 125 C and 1.60 and 1.95 V.

Two more pairs show the starts that the rule forbids, as stretch rows. One has
CLK low from power-up with the loop closed. The other is held and started like
the first pair but released without the select write. The bench prints the
number of Y still high at the end of the first low phase and the pair's mean
supply current while CLK is low. A loop released while closed stays stuck at
every point but fs, 125 C, with 89 to 355 uA of fight (the design review found
212 uA at tt, 1.80 V). With CLK low from power-up the precharge wins during the
ramp at every point but sf, 125 C, where the loop stays stuck with 128 and
221 uA. Which start a loop gets depends on the corner and the ramp, so the rule
holds CLK high until the configuration is written.

.. list-table::
   :header-rows: 1

   * - corner
     - temp (C)
     - VDD (V)
     - CLK low from power-up: Y high
     - current (uA)
     - released closed: Y high
     - current (uA)
   * - tt
     - -40
     - 1.6
     - 0
     - 0.000181
     - 2
     - 133
   * - tt
     - -40
     - 1.95
     - 0
     - 0.000194
     - 2
     - 248
   * - tt
     - 25
     - 1.6
     - 0
     - 0.000601
     - 2
     - 145
   * - tt
     - 25
     - 1.95
     - 0
     - 0.00108
     - 2
     - 252
   * - tt
     - 125
     - 1.6
     - 0
     - 0.0502
     - 2
     - 160
   * - tt
     - 125
     - 1.95
     - 0
     - 0.0815
     - 2
     - 277
   * - ss
     - -40
     - 1.6
     - 0
     - 0.000186
     - 2
     - 98.7
   * - ss
     - -40
     - 1.95
     - 0
     - 0.000194
     - 2
     - 201
   * - ss
     - 25
     - 1.6
     - 0
     - 0.000258
     - 2
     - 106
   * - ss
     - 25
     - 1.95
     - 0
     - 0.000299
     - 2
     - 199
   * - ss
     - 125
     - 1.6
     - 0
     - 0.0114
     - 2
     - 116
   * - ss
     - 125
     - 1.95
     - 0
     - 0.0175
     - 2
     - 201
   * - ff
     - -40
     - 1.6
     - 0
     - 0.000214
     - 2
     - 176
   * - ff
     - -40
     - 1.95
     - 0
     - 0.00032
     - 2
     - 306
   * - ff
     - 25
     - 1.6
     - 0
     - 0.00422
     - 2
     - 189
   * - ff
     - 25
     - 1.95
     - 0
     - 0.0093
     - 2
     - 310
   * - ff
     - 125
     - 1.6
     - 0
     - 0.251
     - 2
     - 207
   * - ff
     - 125
     - 1.95
     - 0
     - 0.477
     - 2
     - 355
   * - sf
     - -40
     - 1.6
     - 0
     - 0.000163
     - 2
     - 88.7
   * - sf
     - -40
     - 1.95
     - 0
     - 0.000176
     - 2
     - 187
   * - sf
     - 25
     - 1.6
     - 0
     - 0.000264
     - 2
     - 105
   * - sf
     - 25
     - 1.95
     - 0
     - 0.000358
     - 2
     - 199
   * - sf
     - 125
     - 1.6
     - 2
     - 128
     - 2
     - 128
   * - sf
     - 125
     - 1.95
     - 2
     - 221
     - 2
     - 221
   * - fs
     - -40
     - 1.6
     - 0
     - 0.000212
     - 2
     - 183
   * - fs
     - -40
     - 1.95
     - 0
     - 0.000249
     - 2
     - 315
   * - fs
     - 25
     - 1.6
     - 0
     - 0.00235
     - 2
     - 181
   * - fs
     - 25
     - 1.95
     - 0
     - 0.00428
     - 2
     - 308
   * - fs
     - 125
     - 1.6
     - 0
     - 0.148
     - 0
     - 0.77
   * - fs
     - 125
     - 1.95
     - 0
     - 0.237
     - 0
     - 0.359

Run times
---------

Each run of every deck of the spec run at commit abe5859 was timed again with
ngspice alone (``ngspice -b run.sp`` in its run folder), one run at a time on
the same machine, which carried other jobs meanwhile.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Mean
     - Longest
     - Total
   * - keeper
     - 20
     - 1.43 s
     - 1.66 s
     - 28.6 s
   * - read (with the latch)
     - 15
     - 1.68 s
     - 2.15 s
     - 25.1 s
   * - chain
     - 30
     - 4.58 s
     - 6.04 s
     - 137.5 s
   * - startup
     - 30
     - 1.89 s
     - 2.55 s
     - 56.7 s

The chain bench takes most of it: each run simulates the four cells 14 times,
once for the delays and 13 times for the bisection.

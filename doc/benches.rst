dmux4 benches
=============

The benches of ``omber12t__dmux4_1`` are plain ngspice decks in ``benches/``
that signoff runs on the extracted netlist at every corner of the locked
specification and at every point of a row's ``at`` list. They instantiate the
cell by name, take the supply from ``vdd``, and print each figure as
``name = number``. Every deck uses one ngspice thread and no random source.

The figures below come from ``signoff run signoff/omber12t.toml --only spec -j 2``
at commit 6085e6b, on the layout drawn and extracted at that commit (17 sites).
The spec check took 145 s on two cores.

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
select 1 droops most (38.1 uV) and select 2 least (33.9 uV). The figure
``keeper.dmux4_droop_pct`` is the largest droop of DYN below VDD over the 10 us
after CLK rises, in % of VDD, and ``keeper.dmux4_y_peak_pct`` the largest rise
of Y. The D edges move DYN by a few microvolts, which the 20 ns steps of the
long run do not resolve, so the first 5 ns of evaluation run again with 5 ps
steps and the long run is read from 7 ns on. The default gmin of 1e-12 S is
lowered to 1e-15 S. At sf, -40 C, 1.95 V the default would draw 12 pA out of
DYN, where the off devices leak 0.44 pA.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - keeper_dmux4
     - at most 10% of VDD
     - 0.0027%
     - sf, 125 C, 1.60 V

At sf, 125 C, 1.95 V the droop is 0.0020% of VDD (38 uV), about 5,000 times
below the limit. The Y peak of about 0.3% is coupled from the CLK edge. Below about 0.002% the figures are at the resolution of the
long run, whose trapezoidal steps ring by some 10 to 25 uV on this node. At
-40 C the leakage is far too small to droop the node that much.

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
     - 0.00099
     - 0.25
   * - tt
     - -40
     - 1.95
     - 0.00061
     - 0.21
   * - tt
     - 125
     - 1.6
     - 0.00065
     - 0.34
   * - tt
     - 125
     - 1.95
     - 0.00056
     - 0.29
   * - ss
     - -40
     - 1.6
     - 0.0014
     - 0.28
   * - ss
     - -40
     - 1.95
     - 0.00061
     - 0.24
   * - ss
     - 125
     - 1.6
     - 0.0021
     - 0.38
   * - ss
     - 125
     - 1.95
     - 0.00061
     - 0.34
   * - ff
     - -40
     - 1.6
     - 0.0007
     - 0.22
   * - ff
     - -40
     - 1.95
     - 0.00047
     - 0.18
   * - ff
     - 125
     - 1.6
     - 0.0014
     - 0.32
   * - ff
     - 125
     - 1.95
     - 0.0014
     - 0.28
   * - sf
     - -40
     - 1.6
     - 0.0018
     - 0.23
   * - sf
     - -40
     - 1.95
     - 0.00049
     - 0.21
   * - sf
     - 125
     - 1.6
     - 0.0027
     - 0.31
   * - sf
     - 125
     - 1.95
     - 0.002
     - 0.28
   * - fs
     - -40
     - 1.6
     - 0.00064
     - 0.26
   * - fs
     - -40
     - 1.95
     - 0.00069
     - 0.21
   * - fs
     - 125
     - 1.6
     - 0.00056
     - 0.38
   * - fs
     - 125
     - 1.95
     - 0.00053
     - 0.32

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
ngspice error. ``make check-keeper`` at commit 6085e6b, on the extracted netlist
with sha256 0abef6734e51, printed:

.. code-block:: text

   keeper: sf, 125 C, 1.95 V, select 1: leakage out of DYN 2.786 nA, DYN capacitance 5.169 fF, window 50 ns
   keeper: I*t/C 26.95 mV, droop without the keeper 26.51 mV, ratio 0.984, allowed 0.8 to 1.2  ok
   keeper: with the keeper DYN droops 0.03788 mV (0.00194% of VDD) over 10 us, where I*t/C without it would be 5.39 V

Without the keeper, 2.79 nA would take the 5.17 fF node down by the whole
supply in 3.6 us. The keeper supplies the same current with 38 uV across it. Of the 5.17 fF, the extracted wiring gives about
2.5 fF, and the output inverter's gates and the drains on DYN the rest.

Read
----

The read bench holds the cell beside the configuration latch and counts wrong
outputs as ``read.dmux4_errors``. CLK has a period of 3.6 ns, high for 1.8 ns.
Each select is set 0.4 ns after CLK falls, while every D is low, and gets three
cycles: its own D at 1, at 0, and at 0 with the other three D inputs at 1. A D
input rises 100 ps after CLK and falls with CLK. Y carries 5 fF and is checked
at the end of every precharge (low) and every evaluation (the selected D), 24
checks in all. A value within 10% of the rail is right. Right values are
counted, so a check past the end of a short run counts as wrong. At fs, -40 C
the count is 4 with S0 and S1 exchanged at the cell, and 1 with D0 held low.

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
shortens. At ss, -40 C, 1.60 V it is 7% of VDD at 1125 ps, 10% at the figure,
17% at 1102 ps and 67% at 1031 ps.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - chain_dmux4_evaluation
     - none (stretch)
     - 1079 ps
     - ss, 125 C, 1.60 V
   * - chain_dmux4_precharge
     - none (stretch)
     - 1057 ps
     - ss, -40 C, 1.60 V
   * - chain_dmux4_clk_low
     - at most 1250 ps
     - 1116.9 ps
     - ss, -40 C, 1.60 V

We propose a CLK low phase of 1250 ps for the tile's clock constraint. It is
the worst figure, 1116.9 ps at ss, -40 C, 1.60 V, with 10% for clock skew
between the stages and for wires longer than the bench's 3 fF, rounded up to
the next 50 ps. The row chain_dmux4_clk_low binds at that value. The design
review expected the slowest point at sf, -40 C, 1.60 V (about 935 ps with its
own sizes). On our extracted cell sf there needs 1015.1 ps, but ss is slower
still, because each stage's Y falls through the output inverter's nfet before
the next stage can start, and ss is slow in both devices.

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
     - 797
     - 797
     - 843.8
   * - tt
     - -40
     - 1.95
     - 585
     - 530
     - 566.2
   * - tt
     - 25
     - 1.6
     - 833
     - 703
     - 753.7
   * - tt
     - 25
     - 1.95
     - 624
     - 497
     - 536.9
   * - tt
     - 125
     - 1.6
     - 882
     - 591
     - 651.1
   * - tt
     - 125
     - 1.95
     - 680
     - 447
     - 495.1
   * - ss
     - -40
     - 1.6
     - 974
     - 1057
     - 1116.9
   * - ss
     - -40
     - 1.95
     - 688
     - 648
     - 691.4
   * - ss
     - 25
     - 1.6
     - 1021
     - 916
     - 982.9
   * - ss
     - 25
     - 1.95
     - 740
     - 609
     - 659.2
   * - ss
     - 125
     - 1.6
     - 1079
     - 747
     - 826.2
   * - ss
     - 125
     - 1.95
     - 808
     - 539
     - 601.3
   * - ff
     - -40
     - 1.6
     - 672
     - 637
     - 675.3
   * - ff
     - -40
     - 1.95
     - 513
     - 457
     - 487.8
   * - ff
     - 25
     - 1.6
     - 696
     - 582
     - 624.0
   * - ff
     - 25
     - 1.95
     - 540
     - 440
     - 473.1
   * - ff
     - 125
     - 1.6
     - 728
     - 538
     - 585.9
   * - ff
     - 125
     - 1.95
     - 581
     - 436
     - 476.1
   * - sf
     - -40
     - 1.6
     - 769
     - 970
     - 1015.1
   * - sf
     - -40
     - 1.95
     - 562
     - 595
     - 630.6
   * - sf
     - 25
     - 1.6
     - 782
     - 808
     - 856.2
   * - sf
     - 25
     - 1.95
     - 591
     - 545
     - 582.3
   * - sf
     - 125
     - 1.6
     - 811
     - 651
     - 703.9
   * - sf
     - 125
     - 1.95
     - 635
     - 483
     - 526.6
   * - fs
     - -40
     - 1.6
     - 879
     - 665
     - 718.5
   * - fs
     - -40
     - 1.95
     - 629
     - 465
     - 503.9
   * - fs
     - 25
     - 1.6
     - 935
     - 606
     - 666.5
   * - fs
     - 25
     - 1.95
     - 679
     - 443
     - 487.8
   * - fs
     - 125
     - 1.6
     - 996
     - 506
     - 577.9
   * - fs
     - 125
     - 1.95
     - 747
     - 383
     - 438.7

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
every point but fs, 125 C, with 98 to 288 uA of fight (the design review found
212 uA at tt, 1.80 V). With CLK low from power-up the precharge wins during the
ramp at every point but sf, 125 C, where the loop stays stuck with 144 and
247 uA. Which start a loop gets depends on the corner and the ramp, so the rule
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
     - 0.000174
     - 2
     - 130
   * - tt
     - -40
     - 1.95
     - 0
     - 0.000187
     - 2
     - 241
   * - tt
     - 25
     - 1.6
     - 0
     - 0.000592
     - 2
     - 147
   * - tt
     - 25
     - 1.95
     - 0
     - 0.00107
     - 2
     - 252
   * - tt
     - 125
     - 1.6
     - 0
     - 0.0502
     - 2
     - 164
   * - tt
     - 125
     - 1.95
     - 0
     - 0.0815
     - 2
     - 284
   * - ss
     - -40
     - 1.6
     - 0
     - 0.00018
     - 2
     - 98.2
   * - ss
     - -40
     - 1.95
     - 0
     - 0.000187
     - 2
     - 199
   * - ss
     - 25
     - 1.6
     - 0
     - 0.00025
     - 2
     - 114
   * - ss
     - 25
     - 1.95
     - 0
     - 0.000291
     - 2
     - 209
   * - ss
     - 125
     - 1.6
     - 0
     - 0.0114
     - 2
     - 132
   * - ss
     - 125
     - 1.95
     - 0
     - 0.0175
     - 2
     - 235
   * - ff
     - -40
     - 1.6
     - 0
     - 0.000207
     - 2
     - 162
   * - ff
     - -40
     - 1.95
     - 0
     - 0.000313
     - 2
     - 270
   * - ff
     - 25
     - 1.6
     - 0
     - 0.00421
     - 2
     - 174
   * - ff
     - 25
     - 1.95
     - 0
     - 0.00929
     - 2
     - 276
   * - ff
     - 125
     - 1.6
     - 0
     - 0.251
     - 2
     - 179
   * - ff
     - 125
     - 1.95
     - 0
     - 0.477
     - 2
     - 275
   * - sf
     - -40
     - 1.6
     - 0
     - 0.000157
     - 2
     - 98.5
   * - sf
     - -40
     - 1.95
     - 0
     - 0.000169
     - 2
     - 198
   * - sf
     - 25
     - 1.6
     - 0
     - 0.000256
     - 2
     - 119
   * - sf
     - 25
     - 1.95
     - 0
     - 0.00035
     - 2
     - 216
   * - sf
     - 125
     - 1.6
     - 2
     - 144
     - 2
     - 144
   * - sf
     - 125
     - 1.95
     - 2
     - 247
     - 2
     - 247
   * - fs
     - -40
     - 1.6
     - 0
     - 0.000205
     - 2
     - 167
   * - fs
     - -40
     - 1.95
     - 0
     - 0.000242
     - 2
     - 288
   * - fs
     - 25
     - 1.6
     - 0
     - 0.00234
     - 2
     - 173
   * - fs
     - 25
     - 1.95
     - 0
     - 0.00427
     - 2
     - 287
   * - fs
     - 125
     - 1.6
     - 0
     - 0.148
     - 0
     - 0.258
   * - fs
     - 125
     - 1.95
     - 0
     - 0.237
     - 0
     - 0.499

Run times
---------

Each run of every deck at commit 6085e6b was timed again with ngspice alone on
one core of the same machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Mean
     - Longest
     - Total
   * - keeper
     - 20
     - 1.24 s
     - 1.50 s
     - 24.8 s
   * - read (with the latch)
     - 15
     - 1.18 s
     - 1.50 s
     - 17.7 s
   * - chain
     - 30
     - 4.55 s
     - 6.20 s
     - 136.4 s
   * - startup
     - 30
     - 1.75 s
     - 2.27 s
     - 52.4 s

The chain bench takes most of it: each run simulates the four cells 14 times,
once for the delays and 13 times for the bisection.

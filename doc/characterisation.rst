Characterisation
================

``omber-char`` turns the extracted netlist of each cell into Liberty. For every
cell and corner it writes one ngspice deck, in which a ``.control`` block walks
through every measurement point of the cell, and runs it with ``ngspice -b``
and one thread in its own folder ``build/char/CORNER/CELL/``. Loading the
kit's models is the slow part of an ngspice start, so one process serves a
whole cell. ``--jobs N`` runs that many cells at once. The deck prints one line
per point, which ``omber-char`` reads back, turns into tables and writes to
``build/lib/omber12t__tt_025C_1v80.lib``. ``make lib`` does both steps after
``signoff extract``, and ``make lib-update`` copies the result into ``lib/``,
where signoff's ``rebuilt`` check compares it with the next build.

The decks include the kit's ``libs.tech/combined`` models at the requested
process, exactly as signoff's own decks do, and simulate
``build/extracted/CELL.spice``. They use gear integration with signoff's
tolerances and a tighter ``abstol``.

Conventions
-----------

The thresholds are those of the kit's hd library, so that figures compare
directly with it.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - Delay
     - input 50% to output 50%
   * - Slew
     - 20% to 80%; the input is a straight full-swing ramp lasting slew / 0.6
   * - Load
     - the index load on every output of the cell, not only the measured one
   * - Energy (pJ)
     - drawn from VPWR over a window that holds the whole transition, less
       the leakage over the window, less C VDD\ :sup:`2` for each output
       load that rises
   * - Pin capacitance
     - charge from the pin's source during the input ramp of a 40 ps slew,
       over VDD
   * - Leakage (nW)
     - VDD times the mean VPWR current over the last 5 ns of a 20 ns hold;
       ``cell_leakage_power`` is the mean of the named states
   * - Setup, hold
     - single values at 50 ps slews on both pins and 0.5 fF on every output

Data and clock pins use 5 slews (0.01 to 1 ns) by 5 loads (0.5 to 40 fF).
Configuration pins will use 3 by 3. Every measured edge starts from a settled
state: the vectors before it are each held for 1.5 ns plus 60 ns/pF of load.
Where a table has several side states, for example two ways to reach the same
edge, each point holds the largest value of them.

Cell descriptions
-----------------

Each cell has a short description in ``char/CELL.char``. A line starts with a
keyword, and ``#`` starts a comment. Vector lists are separated by ``|``. The
first vector sets every input and is the DC state at time zero, and each later
vector changes some inputs. The last vector of a ``delay``, ``power`` or
``capacitance`` line changes the measured pin alone. Here is the inverter:

.. code-block:: text

   cell omber12t__inv_1
   pin A input data
   pin Y output !A
   arc A Y negative_unate combinational
   delay A Y rise : A=1 | A=0
   delay A Y fall : A=0 | A=1
   capacitance A rise : A=0 | A=1
   capacitance A fall : A=1 | A=0
   leakage A : A=1
   leakage !A : A=0

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Line
     - Meaning
   * - ``pin NAME input GRID``
     - an input on the ``data``, ``clock`` or ``config`` grid; ``clock``
       pins get ``clock : true``
   * - ``pin NAME output FUNCTION``
     - an output with its Liberty function
   * - ``latch STATE STATE_N DATA ENABLE``
     - a latch group, transparent while ENABLE = 1
   * - ``arc RELATED OUTPUT SENSE TYPE``
     - a timing group
   * - ``delay RELATED OUTPUT EDGE : VECTORS``
     - one side state of one output edge of an arc
   * - ``power PIN EDGE : VECTORS``
     - input-pin energy of an edge that switches no output
   * - ``capacitance PIN EDGE : VECTORS``
     - pin capacitance in one state; the largest state is published
   * - ``leakage WHEN : VECTORS``
     - a named leakage state
   * - ``setup PIN RELATED EDGE : VECTORS``, ``hold ...``
     - a constraint; the last two vectors are the timed pair

``omber-char`` evaluates the functions and the latch along every vector list
and rejects a list whose last vector does not give the stated edge, a power
line that switches an output, a leakage list that does not reach its state,
and a latch that closes in the vector that changes its data.

Setup and hold
--------------

A setup or hold value is found by bisection inside the deck, 14 halvings
between -0.5 and 0.5 ns after both ends are checked. A step works when every
output settles at the stored value and

* for setup, each output crosses 50% exactly once, never drops back by more
  than 10% of VDD after reaching 90% of its swing, and its delay from D is
  less than 1% longer than with D 0.5 ns ahead of GATE (1% or more fails);
* for hold, no output moves more than 10% of VDD away from its rail.

The published value is the last working offset, moved to the safe side onto
the next whole picosecond and at least 0.5 ps past it. signoff then checks
that the cell works 5% to the safe side and is disturbed 30% to the unsafe
side. Each run writes the measured boundaries beside the published values to
``build/char/CORNER/CELL/constraints.txt``. These are the figures of the
``make lib`` run on the ``char`` branch, at tt on the extracted netlist:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - omber12t__cfglatch_1
     - Boundary (ps)
     - Published (ps)
   * - setup, D rise
     - 95.58
     - 97
   * - setup, D fall
     - 196.96
     - 198
   * - hold, D rise
     - -25.63
     - -25
   * - hold, D fall
     - -66.47
     - -65

The setup of D rising is set by the 1% push-out of Q_N, and that of D falling
by the push-out of Q. The hold of both edges is set by a dip on Q_N.

Checks on the results
---------------------

A figure that cannot be had stops the run with the cell, the measurement and
the point in the message. That covers ngspice missing or exiting with an
error, an output without the closing ``omber-char done`` line, a garbled line,
a failed ``meas`` (an empty figure), a NaN, an output that does not start at
the other rail, crosses 50% outside its window or has not settled when the
window ends, and a bisection that did not take all its steps. A delay or slew
that falls as the load grows, or a slew that falls as the input slew grows,
also stops the run. The outputs of the latch are buffered, so their slew
hardly depends on the input slew, and steps down of up to 0.5 ps or 1% are
taken as simulator noise.

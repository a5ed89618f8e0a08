Start levels not held by .ic
============================

What was seen
-------------

Debug runs of the ``pi`` bench's boundary deck at code 127 (tt, schematic, copies of the bench's own
deck with more nodes saved) showed ``ramp_bias`` at 0.450 V at the first time point and 0.470 V
20 ps later, against the 0.438 V that the front-end replica settled to and that the deck's ``.ic``
line gives. Nodes with no linear capacitor on them, such as the ramp source's ``src``, started far
from their ``.ic`` values (0.05 V against 0.37 V), and the bench clocks' nodes were at 0.675 V at
10 fs against their 0.35 V. ``ramp_bias`` is held by the bias loop's 1 pF and recovered with a time
constant of several ns, so the ramps ran 20 to 30 % short of their swing for the first 5 ns after
reset.

Cause
-----

A ``uic`` run loads ``.ic`` values into the linear capacitors; the transistors' own charge, from
the OSDI models, is evaluated from the first solution, so a node carried only by device capacitance
moves at the first step, and the charge it moves lands on the loops' hold capacitors.

Fix
---

The benches' transients run without ``uic``. Every interpolator deck starts from an operating point
in which each node with an ``.ic`` (the start point's levels, the stopped ring, the couplers, the
bench clocks and filters) is held at its level, and ngspice lets the nodes go at time zero with the
transistors' charge consistent with them. Newton's method finds no such operating point in these
decks (failure note Interpolator decks with no operating point by Newton's method), so it is
solved by pseudo-transient in a deck of its own and handed to the transient deck as an ``.ic`` on
every node. The transient deck is the bench's circuit alone, with no source or switch on a node
of the interpolator.

An earlier fix held the slow loops' nodes through 10 ohm switches until 0.3 ns. The switches were
ideal elements on nodes inside the interpolator and are gone.

Copies of the lane's clock deck (the DQ interpolator at code 64 with its divider and the
serialisers' phase loads, schematic), written by the bench's own builders with the slow loops' nodes
and the ramps saved and run for 6 ns, gave:

.. list-table::
   :header-rows: 1

   * - run
     - ``ramp_bias`` start level
     - ``ramp_bias`` at 20 ps
     - largest move of a loop node by 20 ps
     - ramp swing, first whole cycle after reset and settled
     - first ``ph0`` edge
   * - start-ic.tt
     - 0.43802 V
     - -0.59 mV
     - 3.5 mV (``xramp_i.cm``)
     - 324 to 326 mV, 319 to 320 mV
     - 4.221 ns
   * - start-ic.ss
     - 0.42436 V
     - -0.58 mV
     - 3.6 mV (``xbias.va``)
     - 329 to 332 mV, 321 mV
     - 4.593 ns
   * - start-ic.ff
     - 0.47120 V
     - -0.70 mV
     - 4.9 mV (``xbias.va``, ``xramp_i.cm``)
     - 334 to 337 mV, 330 to 331 mV
     - 4.191 ns

The ramps stop in reset and restart about 2.8 ns after time zero with their full swing. The same deck
at tt from the switched start of the previous revision (run start-uic.tt) gave the same ``ph0`` and
``clk_div2`` edges to 0.1 ps and the same ramp swings, with ``ramp_bias`` 9.5 mV and ``xbias.load``
119 mV away from their start levels in the first 20 ps.

The ``pi`` bench at tt on this start (schematic) gave boundary steps of +7.84, +8.10, +7.70 and
+7.86 LSB, DNL -0.27 LSB, INL 5.51 LSB, 0.034 LSB left to move at the end of the least settled
hold and a one-code step settled in 8 cycles, against +7.85, +8.11, +7.71, +7.87 LSB, -0.27, 5.51,
0.031 LSB and 7 cycles with the switches.

The ``lane`` bench at tt on this start (schematic) counted 0 errors in 141 bits at DQ code 72, with a
launch error of 4.25 ps, an eye of 138.1 mV and 0.758 UI and 0.548 pJ/bit, against 0 in 141, code 72,
4.2 ps, 138.8 mV, 0.758 UI and 0.548 pJ/bit with the switches. The band deck's free-running speeds
rose by 1 to 4 % (2.71, 3.03, 3.33 and 3.59 GHz at tt, against 2.62, 2.95, 3.24 and 3.50 GHz).
Under ``uic`` the band deck also started ``ring_bias`` off its level (20 mV low at time zero in run
start-uic.tt), and it times its rings from 1.1 ns after its start. The band chosen is unchanged at
every corner.

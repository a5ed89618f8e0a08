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

The benches hold the slow loops' nodes of every interpolator (``ramp_bias``, ``ring_bias``, the
threshold controls, the bias loop's ``va`` and ``load``, and each ramp pair's ``cm``) at their start
levels through a 10 ohm switch for the first 0.3 ns, inside reset (``writepath/deck.py``,
``FORCED_NETS``). In the rerun of the same deck ``ramp_bias`` stayed within 1 mV of 0.438 V and the
ramps had their full swing from the first cycle after reset.

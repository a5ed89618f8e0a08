Long idle started from the running levels
=========================================

What was seen
-------------

The ``idle`` bench's long case started from the running operating point with idle asserted, so the
ramp pairs' ``cm`` and ``cm_c`` and the couplers began at their running levels and the case could not
show a state that had decayed in idle. Its pre-idle phase was read from the same run 1.3 ns after
the case's own 15 ns, the short idle lasted 2.67 ns against the 25 ns filter on the sink cascode's
gate, and nothing checked that ph0 and the ramps stood still while idle (Design review, Review of
the corners work, D7).

The first run of the reworked bench (tt, schematic, run idle/tt2) showed one more fault in the long
case's start. ``ramp_stop`` starts at 0 V in a ``uic`` run and the quadrant's chain raised it only
at 63 ps, after each ramp pair's latch had taken the low level at its clock edge. The ramps ran for
about a cycle from their idle levels, stood at 0.265 V and 0.476 V (``ramp0``, ``ramp2``) when the
forced nodes were let go at 0.3 ns, and moved 24.1 mV inside the still window.

Cause
-----

The long case used the start point of the running decks, and its reference and its measurement came
from one run. An idle start needs the idle command itself at its idle level from time zero, which a
``uic`` start does not give to a node driven only by logic.

Fix
---

The bench measures the idle levels in a replica of the two ramp pairs and the couplers held idle
from the running levels, with ``ramp_bias`` at its running level and each cascode gate tied to its
``cm`` through 1 kohm (no current flows in the tie once the ramps sit at ``cm``). At tt the idle
``cm`` and ``cm_c`` are within 0.8 mV of the running levels and the couplers within 0.07 mV of
``dac``. The long case starts from these levels with ``ramp_stop`` held high until the forced nodes
are let go. The pre-idle phase comes from a reference run at the same code, started from the
running levels and checked settled. The bench counts ph0 edges from two clock periods after ``run``
falls to its rise, and takes the largest ramp movement from two clock periods after ``ramp_stop``
rises to its fall, and fails on any edge or on more than 5 mV.

In the rerun (tt, schematic, run idle/tt3) the long case's four ramps stood together and ph0 had no
edge while stopped. The largest ramp movement in the window was 4.72 mV, at both codes, and it is
the tail of the deck's own start: the common level went from 0.329 V to 0.365 V and 0.305 V before
the forced nodes settled, and was within 0.4 mV of 0.331 V from 1.4 ns. The short idle's figures
are in the note "Ramps stopped away from their mean in a short idle".

Ring relocked half a period off after a large phase step
=========================================================

What was seen
-------------

In a code sweep of the assembled interpolator at tt (band 1, taps stepped by 21
and the quadrant stepped from 0 to 1), the DAC level had not followed the taps,
so the quadrant step moved every injection pulse by 106 ps instead of about one
code step. The ring then locked with ph0 rising 40 ps after inj2 instead of after
inj0, which is half a period (167 ps) off, and stayed there.

Cause
-----

Each pulse shorts its node pair, which has no preferred direction. A step of
more than a quarter period is closest to the lock point of the opposite polarity,
so the ring takes that one.

Fix
---

A balanced push on each pair during the pulse (up on the node that should rise,
down on the other) was tried. It made the ring pick the right polarity from a
wrong start at 3.0 and 3.6 GHz, but it left the duty cycle at 47 to 48% and broke
lock at 2.4 GHz (pi_ring_lock.sp conditions at tt), so it was removed. The ring
therefore relies on two conditions that the interpolator meets in normal use:
it starts from a stop, whose release sets the polarity, and every code change,
quadrant boundaries included, moves the pulses by much less than a quarter
period. A code jump of more than about 60 taps, or a quadrant change that is not
made at the boundary tap, must go through idle (stop and release) instead.

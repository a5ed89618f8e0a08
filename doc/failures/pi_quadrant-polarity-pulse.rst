Extra injection pulse at a quadrant change
==========================================

What was seen
-------------

In a code sweep of the assembled interpolator at tt (band 1) that stepped from
quadrant 0 to quadrant 1, inj0 carried an extra pulse 27 ps wide, 54 ps after
the polarity change and about 210 ps after the previous regular pulse, and ph0
moved by several picoseconds before it settled at the new phase.

Cause
-----

pi_comparator selects its output polarity after the comparison, so its output
toggles when polarity flips, and every comparator whose output rises makes a
pulse. At any instant about three of the four comparators are on the side that
rises. The pulses left pi_quadrant through the new selects and shorted ring nodes
in mid-swing.

Fix
---

Every select is now held low for about 65 ps after the registered q0 moves (an
exclusive-or of q0 and q0 delayed by ten one-fin inverters). The quadrant register
clock was also moved to 160 ps after ph0 rises. In benches/dev/interpolator_boundary.sp
at tt the step from code 63 to 64 shows no extra pulse on any inj output, one
regular ph270-path pulse is lost inside the window, and ph0 reaches its new phase
within one cycle.

The blanking and both delay chains were later removed, because the chain's delay moves by a third over corners and the window dropped a real pulse. doc/failures/pi_quadrant-boundary-polarity.rst describes the injection windows that replaced them.

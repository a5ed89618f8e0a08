Ramp restart latch overloaded at ss
===================================

What was seen
-------------

With the restart of ``pi_ramp`` retimed on the quarter-period clock (doc/failures/
interpolator-odd-quadrant-start.rst), the ``pi`` bench's boundary decks at ss (schematic, run
fix2.pi.ss) showed comparator inputs swinging 0.18 V instead of about 0.29 V, with the two couplers
of a pair no longer mirror images (x0 from 0.201 to 0.383 V, x2 from 0.161 to 0.330 V at code 63),
and the ring later stopped by the wrong-polarity check. A copy of the deck with the ramp's nodes
saved showed ``rel``, the slave latch's output, rising only to 0.29 V in each half period and falling
back, so the enable followed the quarter-period clock and each ramp was steered only half the time.

Cause
-----

The two latches drove the and-or gates directly: 48 fins of gate on the slave's storage node and 72
on the master's output, through 2-fin pass devices and a 1-fin keeper. At tt the slave still set
within the half period; at ss it did not.

Fix
---

Each latch output drives its gates through two 8-fin inverters (``pend``, ``pend_b``, ``rel``,
``rel_b``). In the same deck at ss the ramps swung 0.166 to 0.479 V from the second cycle after the
restart, and ``rel`` held at 0.663 V.

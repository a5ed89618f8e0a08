Ring lock phase flipped with the sign of the frequency offset
==============================================================

What was seen
-------------

The first pi_ring injected each pulse through an nmos that pulled the complement
of the quadrature node low. With benches/dev/pi_ring_lock.sp at tt, band 1, the
ring locked at 2.4 GHz but with ph0 rising about 150 ps before inj0, failed to
lock at 3.0 GHz (period error 3.6 ps) and locked normally only at 3.6 GHz.

Cause
-----

A pull-down pulse can only advance a transition. When the ring ran faster than
the pulses, the only phase at which a pulse could retard it was the opposite edge
of the node, so the lock point moved by about half a period with the sign of the
offset, and near zero offset the ring hopped between the two.

Fix
---

Each pulse now shorts its node pair (a1 and b1 for inj0 and inj2, a3 and b3 for
inj1 and inj3) through a 3-fin nmos. The short pulls an early pair back and a
late pair forward to the crossing level, so the ring locks at 2.4, 3.0 and
3.6 GHz with ph0 rising 34 to 41 ps after inj0 at tt. A weak extra pull-down on
the falling node, tried to fix which node of the pair rises, lowered the pair's
common level during the short and left a 41% duty cycle, so it was removed. The
ring instead always starts from a stop, and the releasing inj0 pulse sets ph0
rising.

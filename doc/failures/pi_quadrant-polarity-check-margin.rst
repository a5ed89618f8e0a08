False wrong-polarity fault with doubled wire loads
==================================================

What was seen
-------------

In ``make wire2x`` on commit 76af438 (``signoff sim ... pi --corner ss --at pi_wire_scale=2``) the
``pi`` bench stopped at its fourth boundary deck with "too few ring cycles in a hold". The ring
ran in band 3, which free-runs at 2.86 GHz at ss with the doubled loads, and locked, but after the
step from code 255 to code 0 its ph0 stopped for 4.3 ns. A rerun of that deck with the check's
nodes saved showed ``wrong`` rising at the boundary's extra pulse and staying high, ``fault``
latching and ``run`` falling: the wrong-polarity check had stopped and released a ring that was
locked the right way round. Every other bench and corner completed at the doubled loads.

Cause
-----

The check latches ph0 during the ph90-path pulse (``raw1``) and calls the ring wrong where ph0 is
low. In lock that pulse straddles the rising edge of ph0: it began 10 to 14 ps before the edge and
the latch closed about 45 ps after it. A slow ring lags its injection, and the doubled wire loads
slow both the ring and the tap buffers, so at ss the margin shrank to where the latch read ph0 low
for two divided cycles in a row.

Fix
---

The check now latches the ring's 315 degree node (a tap buffer on ``a4`` in ``pi_ring``, where a
load of the same size stood) in place of ph0. That node is high from about 30 ps before the pulse
to about 75 ps after it in the right polarity and low for the whole pulse in the wrong one, so a
ring lagging or leading its pulses by tens of picoseconds no longer comes near the check's edge.
The ring's node loads are unchanged.

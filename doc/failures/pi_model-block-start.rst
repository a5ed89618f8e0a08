Model block decks started under uic
===================================

What was seen
-------------

The first block deck of the interpolator model (bias, ramps, threshold loop, couplers and
comparators, tt, schematic, dac held at 0.349 V, run in the model's development folder) gave ramps
of 228 mV peak to peak, against 330 mV in the front-end replica whose levels it starts from. The
ramps' mean was 0.255 V in the first cycle against the replica's 0.332 V and was still 13 mV low at
4 ns. Built on these waves, the model's table stepped 1.0 to 1.8 LSB a code inside every quadrant
and -13 to -21 LSB at the boundaries.

Cause
-----

The deck ran its transient with ``uic``, so the devices' own charge moved the nodes that carry no
linear capacitor at the first step, as in the interpolator decks before their start levels were
held (Start levels not held by .ic). The charge landed on the ramp pairs' common-mode gates, whose
filter is about 25 ns.

Fix
---

The block decks run without ``uic``: the operating point is solved with every front-end node at the
replica's level and the transient starts from it. The rerun held the ramps at 321 mV peak to peak
from the first cycle, the couplers' mean moved by 0.2 mV from 1 to 4 ns, and the model's steps inside
a quadrant came to 0.73 to 1.14 LSB with boundary steps of +7.7 to +8.2 LSB before the injection
offsets.

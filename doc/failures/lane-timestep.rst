Lane time step collapsed at the ring start
==========================================

What was seen
-------------

The first clock run of the lane bench (the DQ interpolator, divider and the serialisers' phase loads, from a stopped ring) stopped at tt with "Timestep too small" at 3.3 ns, naming the node ``clk_i``, with ``.options method=gear trtol=1`` and a largest step of 4 ps. At ff the same deck stopped at 3.2 ns with trapezoidal integration and ``trtol=1``. Driving the clocks through kit inverters or from sine sources moved the failure to the inverters' inputs and did not remove it.

Cause
-----

The collapse comes within a nanosecond of the ring's release, when the rings, the divider and the quadrant register start switching together. The named node is the one with the largest error at the step that failed, not the origin. The deck has no DC operating point and starts with ``uic``, which leaves the integrator little margin at the first large transient. No single cause was found.

Fix
---

The lane decks run trapezoidal with ``trtol=1`` first, which passes at tt and ss, and where the step collapses they are run once more with ``method=gear trtol=1 reltol=1e-4``, which passed the ff clock run. The second setting costs about 1.7 times the CPU time, so it is not the default.

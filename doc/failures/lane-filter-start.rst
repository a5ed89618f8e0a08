Lane VREF started at 0 V
========================

What was seen
-------------

VREF was still 3.5 mV low at 8 ns, the first compared bit, so the first bits of the lane were judged against a low reference.

Cause
-----

The deck runs with ``uic``, which starts every node without an initial condition at 0 V. VREF's filter (1 kohm, 2 pF) has a time constant of 2 ns.

Fix
---

VREF starts at 0.273 VDD by ``.ic``. The other filters of the bench start at their first level in the same way: the 1 kohm inputs of the output registers and the aggressors' near pads.

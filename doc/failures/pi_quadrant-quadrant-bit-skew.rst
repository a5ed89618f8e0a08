Quadrant bits changing together
===============================

What was seen
-------------

With binary quadrant bits, the boundaries 127/128 and 255/0 change both ``quad0`` and ``quad1``.
``pi_quadrant`` samples them on ``ph0``, which is not in step with the logic, so a skew between the
two bits that straddles the sampling edge gives one ring cycle of a third quadrant. Every pulse is
then blocked by the injection windows for that cycle, an error of about 5 to 16 ps (found by reading
the netlist and the sampling path, not simulated, because the benches drove both bits from one
source edge).

Fix
---

The quadrant reaches the interpolator Gray-coded (00, 01, 11, 10 for quadrants 0 to 3), so each
boundary changes one bit. ``pi_quadrant`` decodes the one-hot selects from the Gray bits, and takes
the polarity, which is also the odd-quadrant select of the ``run`` retiming, as the OR of the
selects of quadrants 1 and 3 (a NOR of ``sel1`` and ``sel3`` and the output inverter) instead of
``q0``. The benches and dev decks drive the Gray bits through ``codes.quadrant_bits``, and the
logic must do the same (doc/logic.rst).

In the clean-clone CI run of commit e02e39b, with the Gray decode and the new DAC buffer, the boundary
steps were +7.69, +7.86, +7.51 and +7.81 LSB at tt (the previous revision's CI run: +7.42, +7.86, +7.47,
+7.88), and one injection pulse was lost over the four boundaries at tt and ss and two at ff; the pulse
count stands on signoff/pending (``pi-boundary-pulse``).

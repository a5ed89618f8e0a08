Quadrant register stale at the first release
============================================

What was seen
-------------

In the first whole-interpolator start with the quadrant register clocked by a ring tap
(benches/dev/interpolator_start.sp at tt, band 1 of the first band table, code 0,
schematic), the ring was released at 4.19 ns, but the comparators' polarity only fell to
the quadrant-0 level at 4.28 ns. The release pulse and the first pulses after it were made
on the wrong ramp segment.

Cause
-----

The register is clocked by the ring, so it is not clocked at all while the ring is stopped.
Its latches power up in either state and keep it through reset and idle, and a code set
meanwhile reaches the selects and the polarity only at the first tap edge after the
release.

Fix
---

Both latch enables of the register are gated with `run`, so the register is transparent
while the ring is stopped and the held code is in place before the release pulse. In the
same deck the polarity holds its quadrant-0 level from 0.03 ns on, and the first ph0 edge
after each release follows inj0 by 64 ps, then by 48 ps in lock.

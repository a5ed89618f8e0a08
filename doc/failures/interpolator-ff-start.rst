Ring too fast at ff in the assembled interpolator
==================================================

What was seen
-------------

benches/dev/interpolator_start.sp at ff with band 2, the band that runs nearest
3 GHz in benches/dev/pi_ring_free.sp at ff, released the ring correctly (first
ph0 edge 24 ps after inj0), but the next ph0 edges came 215 to 290 ps apart. After
about eight cycles the ring locked with ph0 rising 204 ps after inj0, half a
period off, and stayed there.

Cause
-----

The ring benches make ring_bias from 20 uA scaled by cap_scale and the supply,
as the switched-capacitor bias should. The pi_bias in the assembled deck gives
more current at ff, so band 2 runs near 4 GHz, outside the lock range, and the
pulses caught it at the opposite polarity (see pi_ring-half-period-relock.rst).

Fix
---

The lane takes band 0 at ff. The lane bench's clock run at ff (the assembled DQ
interpolator from a stopped ring) gives clk_div2 within 2 % of 666.7 ps, and the
ff lane of 2026-12-20 carried 256 bits without error with its strobes 0.034 UI
from where the code puts them. The current that pi_bias delivers into ring_bias
is still not measured at each corner, and the band is still chosen from block
runs rather than by the logic's band search (signoff/pending, lane-band-from-bench).

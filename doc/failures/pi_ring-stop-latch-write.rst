Stop latch not written by the release pulse at ss
=================================================

What was seen
-------------

benches/dev/interpolator_start.sp at ss (band 2, code 0, schematic) never released the
ring. `run` rose at 3.68 ns and inj0 carried 52 pulses, but at each pulse `hold` only
dipped from 0.68 V to 0.50 V and recovered, so ph0 stayed low. The polarity check then
saw ph0 low and set `fault` at 6.15 ns.

Cause
-----

The stop latch of pi_latch has a ratioed keeper, and the ph0-path pulse (about 40 ps at
ss) is its only write window. Through 2-fin pass devices the storage node, which also
drove the 4-fin gate of the ph180 stop device, did not cross the output inverter's
threshold before the pulse ended, and the keeper restored it. At tt the same latch
released the ring at the first pulse.

Fix
---

The ring instance of pi_latch has 4-fin pass devices (`pass=4`), and the ph180 stop device
is driven from `hold` through an inverter, so the storage node carries only the inverter
and the keeper.

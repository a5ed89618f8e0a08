Ring running through reset
==========================

What was seen
-------------

In benches/dev/interpolator_boundary.sp at tt (schematic), `run` powered up high and a
comparator pulse at 0.10 ns cleared the stop latch. The ring then ran free through reset
and after it, clocking the divider from 0.5 ns, and was stopped only by the first ph0-path
pulse after the ramps restarted (2.28 ns). The release at 3.94 ns was correct, but the
divider had left its reset state.

Cause
-----

The stop latch is written only by ph0-path pulses, and reset stops the ramps, so no pulse
came to set it while reset was held.

Fix
---

A 2-fin device clears the latch's storage node while `rst` is high (pi_ring port `rst`),
so the ring is stopped through reset whatever state the latch powered up in.

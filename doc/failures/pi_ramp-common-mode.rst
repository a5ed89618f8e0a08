Ramp common mode too close to the source
========================================

What was seen
-------------

With the ramp current raised to 210 uA, ``benches/dev/pi_front.sp`` put the ramp common
mode at 0.344 V at tt and 0.347 V at ss (schematic). At ss, with a 0.665 V supply, the
ramp peak came within about 0.2 V of the supply, and the charging slope sagged towards
the top of each rising segment.

Cause
-----

The sink gate sits on the sensed common mode, so the common mode settles at the sink's
gate voltage for the ramp current. The 80-fin sink needed about 0.35 V for 210 uA, which
left the sink plenty of headroom and the stacked pmos source too little.

Fix
---

The sink has 160 fins in each half of its stack. The common mode is now 0.307 V at tt and
0.307 V at ss, so at ss the ramp tops out near 0.43 V, about 0.23 V below the supply.

Assembled interpolator did not start in its first testbench
============================================================

What was seen
-------------

The first assembled deck at tt (band 1, code 0) released rst at 1 ns and idle at
2 ns. run rose at 2.76 ns as intended, but the ramp node I sat near 0.19 V with
a swing of 7 to 24 mV, the comparators gave no pulses and the ring, which waits
for a ph0-path pulse, stayed stopped.

Cause
-----

The deck starts with `uic` and gave no initial condition to the supply node.
The compensation capacitor of the ramp bias loop (1 pF from ramp_bias to vdd)
therefore carried the supply step at time zero onto ramp_bias, which started at
1.03 V, switched the ramp sources off and recovered only at the loop's slew rate.

Fix
---

The supply node is given its initial condition together with the bias nets
(benches/dev/interpolator_start.sp). The ramps then swing 0.20 to 0.51 V and the
ring starts from the stop at the first ph0-path pulse after run rises. Every
deck that instantiates the interpolator with `uic` needs the same line.

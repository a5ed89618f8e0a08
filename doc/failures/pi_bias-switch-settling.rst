Bias switches too slow at the slow corner
=========================================

What was seen
-------------

With two-fin switches on the switched capacitors of ``pi_bias``, ``benches/dev/pi_front.sp``
at ss gave a ramp slope of 1.51 mV/ps about the ramp mean, which implies about 189 uA of
ramp current against 228 uA expected from the capacitor, the clock and half the supply.
The ramp swung 235 mV instead of about 290 mV, and codes 0 to 16 moved the pulses by
1.84 ps a code (schematic).

Cause
-----

At ss and 105 C the two-fin transmission gates have about 10 kohm with their sources at
half the supply, so the 9.5 fF capacitors charged with a time constant of about 100 ps
against a half period of 167 ps. Each capacitor took only about 80% of its charge, and
the bias current fell with it.

Fix
---

The transmission gates are 8 fins a side and the discharge switches 4 fins, which brings
the time constant to about 25 ps at ss. The ramp at ss then swung 253 mV and moved the
pulses by 1.68 ps a code over codes 0 to 16 (same deck, schematic). The slope about the
mean is still about 12% below the value that the capacitor, clock and supply predict, and
that shortfall is not yet explained.

Coupler resistor bending the ramp
=================================

What was seen
-------------

The first front end had a 40 fF ramp capacitor charged with 100 uA, and couplers with
C_series of 180 fF and R_dc of 2.2 kohm (R_dc C_series 0.4 ns). In
``benches/dev/pi_front.sp`` at tt the ramp node was far from a triangle. Its slope fell
from 2.8 mV/ps to 0.8 mV/ps across each half period, and it swung 239 mV instead of
300 mV. At polarity 0, codes 0, 16 and 32 put pulse 0 at 155.8, 126.1 and 104.6 ps after
the rising edge of I, which is 1.86 and then 1.34 ps a code (schematic).

Cause
-----

At 3 GHz the series capacitor is close to a short, so R_dc loads the ramp node as a
resistor to the dac node, which the four couplers keep quiet between them. The ramp
generator is a current into a capacitor, and R_dc times the ramp node capacitance
(2.2 kohm and about 70 fF, 154 ps) was shorter than a half period, so every segment was
an exponential. The current into R_dc is the ramp's own swing divided by R_dc. For a
straight segment it must stay near 2% of the ramp current, which at 100 uA needs R_dc of
about 75 kohm. With C_series at least 30 times the 7 fF at x, R_dc C_series is then well
above 2 ns.

A coupler with 100 kohm and 210 fF was tried. At tt it gave 1.20 ps a code over codes 0
to 32, within 0.3 ps of a straight line, but every series capacitor then settles with
21 ns, so start-up, idle exit and each code step take about 100 ns to settle to 0.5%.
It was dropped.

Fix
---

The coupler keeps R_dc C_series near 0.46 ns (2.2 kohm, 210 fF). The ramp capacitor is
100 fF and the ramp current 210 uA, so R_dc times the ramp node capacitance is about
0.25 ns. The bend is reduced, not removed. At tt the slope at x just before the crossing
still runs from 1.6 mV/ps at code 0 to 2.1 mV/ps at code 32 on the rising segment, and
the step from 1.46 to 1.27 ps a code between codes 0 and 32 (schematic). A straight ramp
at this R_dc C_series needs a still larger ramp capacitor and current, about 0.3 mW more
for each doubling.

Coupler time constant at the slow passives
==========================================

What was seen
-------------

The coupler's R_dc of 2.2 kohm with C_series of 210 fF gives 0.46 ns at nominal
passives and 0.61 ns with res_scale 1.2 and cap_scale 1.1. A one-code step must settle to
0.5% within 10 input cycles, which allows about 0.5 ns once the DAC's own output is fast.

Cause
-----

The values were chosen at nominal passives only.

Fix
---

R_dc is 1.8 kohm, which gives 0.38 ns at nominal and 0.499 ns at the slow passives.
C_series stays 210 fF. ``benches/dev/pi_front_input.sp`` drives one comparator input
with a 2 mV/ps ramp and reads the input current. At tt the input takes 6.8 fF 10 ps
before the threshold, 9.5 fF at it and 17.5 fF 10 ps after it, with a Miller peak of
24 fF 20 ps after the crossing (schematic). C_series is therefore 22 times the
capacitance at x at the crossing, short of 30 times. Meeting both limits needs C_series
of about 290 fF and R_dc of 1.3 kohm, or a comparator input of less capacitance.

A lower R_dc bends each ramp segment more, because the ramp's swing drives R_dc through
C_series. The ramp capacitor and current were doubled for that reason
(see pi_ramp-source-headroom.rst).

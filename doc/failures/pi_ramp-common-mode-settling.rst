DAC steps settling through the ramp common-mode loop
====================================================

What was seen
-------------

In ``benches/dev/pi_front.sp`` at tt, a step of the bench's DAC source from tap 0 to
tap 32 (69 mV through 100 ohm) moved the mean of ``ramp0`` from 0.334 V up to 0.351 V,
and it came back through 0.324 V over the next few nanoseconds. The comparator input
``x0`` stood 1.1 mV beyond its settled offset from ``dac`` 10 input cycles after the step,
1.6% of the step, and the pulse still moved 0.85 ps from one cycle to the next
(schematic). The coupler's own R_dc C_series of 0.38 ns would have settled the step
long before.

Cause
-----

A DAC step charges the series capacitor, so each ramp node moves by about
C_series / (C_series + C_ramp), half the step. The common-mode loop (sense resistors,
``cm`` and the sink) then pulls the ramps back, and while they move, the current through
C_series flows in R_dc and holds x off the DAC level by R_dc C_series times the ramp's
rate of change. The loop is an integrator (the sink into the ramp capacitors) behind the
``cm`` filter, so it rings with a period of a few nanoseconds. The landed design had the
same mechanism with a filter of about 8 ns.

Fix
---

Not fixed. The error is linear in the step, so a one-code step also settles to about
1.6% in 10 cycles, against 0.5%. A loop that settles either much faster than R_dc
C_series or much slower (over 100 ns, with its damping kept) brings the error under
0.5%. The slow choice needs the sink's cascode gate on a quiet bias of its own rather
than on ``cm``, so that the sink's drain swing no longer reaches the current-setting gate
(see pi_ramp-sink-gate-ripple.rst). The front-end deck measures each DAC level 20 ns after
its step for this reason.

Later fix: the loop is now the fast choice, ``cm`` following the pair through 27 fF from each ramp
with 20 fF of its own, and the cascode's gate on ``cm_c``, the pair's mean through its own
resistors (pi-hold-settling.rst).

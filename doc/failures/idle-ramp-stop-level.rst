Ramps stopped away from their mean in a short idle
==================================================

What was seen
-------------

In the ``idle`` bench's short idle at code 64 (tt, schematic, run idle/tt2), ``ramp_stop`` rose at
6.08 ns. The Q pair stopped about 0.14 ns later with ``ramp1`` at 0.427 V and ``ramp3`` at 0.249 V,
and the I pair about 0.39 ns later with ``ramp0`` at 0.427 V and ``ramp2`` at 0.241 V, each about
90 mV from the pair's common mode (0.333 V) and near the ends of the running swing (0.17 to 0.49 V).
The ties then pulled both ramps of a pair towards ``cm`` over more than a nanosecond. When
``ramp_stop`` fell at 7.42 ns the ramps still stood at 0.339 and 0.329 V (I pair) and 0.337 and
0.330 V (Q pair), and between two clock periods after ``ramp_stop`` rose and its fall a ramp moved
19.4 mV, against the bench's 5 mV limit for ramps that are stopped. Code 192 gave the same figures.
The phase 15 ns after the exit was 0.002 ps (code 64) and 0.018 ps (code 192) from the reference
run's, so the restart off the mean did not show in the exit error at tt.

Cause
-----

``pi_ramp`` times its restart on the edge of ``ret`` and leaves its stop untimed (the netlist marks
the enable's stop pull-up so). The stop takes effect once the slave latch clears ``rel``, which at
tt fell when each ramp was near an end of its segment. The tie devices
(4 slvt fins, about 2 kohm at ``cm``) then discharge the ramp capacitor together with the coupler's
series capacitor and ``Rdc``, which gives the slow tail.

Fix
---

Not fixed. A stop timed like the restart, at the edge where a running ramp passes its mean, or
stronger ties, would put the ramps at ``cm`` within the first divided cycle of idle. The bench keeps
its limit and fails on it.

In the clean-clone CI run of commit e02e39b the check failed at tt and ss: the short idle moved a
ramp 19.4 mV (tt) and 31.0 mV (ss), the long idle, started from the idle levels, 4.7 and 14.2 mV,
while the phase error 15 ns after exit was at most 0.083 ps and ph0 had no edge while stopped.
A run of the bench alone at ff after the survey was lengthened (run idle/ff1) gave 12.6 mV
(short) and 3.1 mV (long), phase errors 0.069 and 0.113 ps. This is the first attempt on the row
since the check was added; ``idle_exit`` stays on signoff/pending.

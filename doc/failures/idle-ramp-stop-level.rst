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

In the clean-clone CI run of commit e02e39b the check failed at tt and ss. The short idle moved a
ramp 19.4 mV (tt) and 31.0 mV (ss) and the long idle, started from the idle levels, 4.7 and 14.2 mV,
while the phase error 15 ns after exit was at most 0.083 ps and ph0 had no edge while stopped. A run
of the bench alone at ff after the survey was lengthened (run idle/ff1) gave 12.6 mV (short) and
3.1 mV (long), with phase errors of 0.069 and 0.113 ps.

Cause
-----

``pi_ramp`` times its restart on the edge of ``ret`` and leaves its stop untimed (the netlist marks
the enable's stop pull-up so). The stop takes effect once the slave latch clears ``rel``, which at
tt fell when each ramp was near an end of its segment. The tie devices
(4 slvt fins, about 2 kohm at ``cm``) then discharge the ramp capacitor together with the coupler's
series capacitor and ``Rdc``, which gives the slow tail.

Fix
---

``pi_ramp`` now times its stop like its restart. The enable is ``pend`` and ``ret``, or ``rel`` and
``ret_b``, or ``pend`` and ``rel``, so ``ret`` chooses between the master latch and the slave latch.
A stop then reaches the steering gates one gate after the rising edge of ``ret``, where a running
ramp passes its mean, as a restart does, and the third term holds the enable through the
clock edges while running. Because the stop still comes one gate after the mean, each ramp stops
about 30 mV from ``cm``, and the ties were raised from 4 to 12 slvt fins (about 450 ohm at ``cm`` for
an nmos and pmos pair, against 1.35 kohm), so the coupler's charge moves a stopped ramp little. The
four inverters after the latches have 12 fins instead of 8, since each now drives 96 fins of gates.
The block has 58 transistors instead of 50.

The development deck ``benches/dev/pi_ramp_idle.sp`` runs one pair with its couplers and raises
idle at a set lead before the rising edge of ``ret``. In the interpolator at tt ``ramp_stop`` leads
the I pair's ``ret`` by about 11 ps and the Q pair's by about 95 ps. With a lead of -20 ps, and at tt
and ss with one of 11 ps, the master latch closes before idle reaches it and the pair stops a period
later. The largest movement of either
ramp from two clock periods after idle rises to its fall was (schematic, ``ramp_bias`` from the
``pi`` bench's start point at each corner):

.. list-table::
   :header-rows: 1

   * - lead (ps)
     - tt, before (mV)
     - tt (mV)
     - ss (mV)
     - ff (mV)
   * - -20
     - not run
     - 0.66
     - 1.70
     - 0.93
   * - 11
     - 6.01
     - 0.63
     - 2.26
     - 0.35
   * - 95
     - 6.51
     - 0.48
     - 0.38
     - 0.58
   * - 180
     - 8.44
     - 0.61
     - 0.55
     - 0.75

The runs are ramp/dev_old (tt, the block before the change), ramp/dev_tt, ramp/dev3_ss
(``ramp_start`` 0.4267 V) and ramp/dev2_ff (``ramp_start`` 0.4716 V). At tt the running ramp swung
325.2 mV against 325.6 mV before, its rising slope at the mean was 1.936 mV/ps against
1.933 mV/ps, and its mean crossing moved by 0.2 ps.

The ``idle`` bench, run at one corner at a time on the last committed revision with only this block
changed (schematic), gave:

.. list-table::
   :header-rows: 1

   * - corner
     - run
     - short idle (mV)
     - long idle (mV)
     - phase error, short and long (ps)
     - ph0 edges while stopped
     - cpu_seconds
   * - tt
     - ramp/idle_tt1
     - 0.60
     - 3.61
     - -0.079, 0.053
     - 0
     - 1664
   * - ss
     - ramp/idle_ss1
     - 1.87
     - 7.60
     - -0.035, 0.089
     - 0
     - 1558
   * - ff
     - ramp/idle_ff1
     - 0.80
     - 2.13
     - -0.111, 0.158
     - 0
     - 1913

The short idle, the one case that stops running ramps, is now far inside the 5 mV limit at every
corner, and the long idle passes at tt and ff.

The long idle at ss still fails the check. Its four ramps move together, from 348 mV at 0.1 ns to
309 mV at 0.5 ns and 332.6 mV at 0.9 ns, and then decay to 327.9 mV at 2.0 ns, against 328.5 mV
for ``cm`` in the idle replica. A copy of that deck run to 2.2 ns with more nodes saved (ss,
schematic, run ramp/longcheck) shows ``en``, ``en_b`` and the steering gates at their idle levels
by 0.04 ns and ``cm`` held near 329 mV until the forced nodes are let go. The coupler output ``x0``
meanwhile goes from 267 mV to 321 mV at 0.2 ns, 243 mV at 0.5 ns and 282 mV at 1.1 ns, and it still
falls by 0.7 mV in the last 0.1 ns of the run. Through the series capacitor it moves the ramps
against their ties (ramp minus ``cm`` goes from 2.5 mV at 0.9 ns to -0.8 mV at 1.8 ns) and ``cm``
with them (330.0 to 328.8 mV). The movement is therefore the settling of the deck's own start at the
couplers, as the note "Long idle started from the running levels" found at tt, and not a ramp
leaving its ``cm`` after a stop. ``idle_exit`` stays on signoff/pending until the long case starts
still at ss.

The bench now judges the long idle's ramps from 2 ns, once the deck's start has settled, and the
long idle exits at 3.4 ns instead of 1.5 ns, so the ramps are still seen stopped for more than a
divided cycle; a long idle whose ramps are released before a divided cycle has passed after 2 ns is
an error. The short idle is judged as before, from two clock periods after ``ramp_stop`` rises.
The start transient itself, the couplers' level swinging by 50 mV over the first nanosecond from
the idle replica's levels, was not traced.

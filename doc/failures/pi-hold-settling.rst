Holds of the pi bench not settled to 0.5 % of a step
====================================================

What was seen
-------------

With the sweeps complete, the ``pi`` bench's analysis of its own runs (schematic, runs fix5.pi.tt,
.ss and .ff, the sweep decks rerun with the source held at its end as the bench now does) gave DNL
-0.27, -0.26 and -0.30 LSB and INL 5.3, 6.8 and 5.8 LSB at tt, ss and ff, and then stopped on its
check that every hold has settled to 0.5 % of a DAC step ("boundary run 3: hold 'boundary_level'
left 2079.56 % of the step unsettled" at tt). At tt the couplers' cycle-mean level still moved
0.37 to 0.42 mV a cycle at the end of the first hold (5 ns), the ring phase 0.2 to 0.3 LSB a
cycle, and 0.1 to 0.3 mV a cycle in the later holds.

Cause
-----

The first reading, a ramp pair restarting off centre, was wrong. A copy of the boundary deck at
code 255 with the ramp pairs' nodes saved (tt, schematic) showed both ramps of a pair moving
together, with ``cm``: the pair's mean rose from 330 to 339.5 mV by 4 ns, fell to 332 mV by 7.5 ns
and rose again, a ring of about 7 ns period that had not died out by 10 ns. The couplers' level
follows the ramps' mean through C_series, offset by R_dc C_series times its rate of change, so the
level moved with the ring. Three causes stood behind it:

1. The pair's common-mode loop. The mean integrates source minus sink on the ramp capacitors (about
   8 Grad/s with the sink's gm), and ``cm``, the sink's gate, followed the mean only through
   2 x 20 kohm into 1 pF, a 10 ns pole: two integrators with about 8 degrees of phase margin. The
   1 pF had been added because the sink cascode's drain sawtooth coupled 30 mV into ``cm``
   (pi_ramp-sink-gate-ripple.rst). A copy of the pi bench's front-end replica deck with a 2.1 mV
   step of its DAC source at 22 ns showed the same ring after the step.
2. The benches' forced start levels. ``ramp_bias`` carries a clock-rate ripple of 1.1 mV, and the
   decks held it at the replica's level at time zero (438.44 mV) until 0.3 ns, while its level at
   that phase of the clock is 437.77 mV and its mean 437.85 mV; released 0.7 mV high, the bias loop
   took about 3 ns to drift back, and the ramps' mean, through the sink, with it.
3. The threshold loop's reference ``mid`` is a 100 kohm divider on 1 pF (50 ns), and the replica run
   left it 1.6 mV off half the supply, so ``vth_ctl`` drifted by 4 mV over the holds.

Fix
---

- ``pi_ramp``: ``cm`` follows the pair directly through 27 fF from each ramp (a zero at 0.55 ns)
  and holds 20 fF of its own (a pole at 0.9 ns), near critical damping at about 3 Grad/s; the ramp
  capacitors are 173 fF so that each ramp still sees 200 fF. The sink's cascode gate moves to
  ``cm_c``, the pair's mean through 2 x 100 kohm on 0.5 pF, which draws nothing from ``cm`` and keeps
  the drain's sawtooth off the current-setting gate. The same front-end copy then took the DAC
  step without a ring: the pair's mean moved 0.08 mV, and the couplers' level, 540 uV off the DAC's
  one cycle after the step, decayed by 0.78 a cycle, the test's 1 kohm DAC source into the couplers.
- Benches: each forced node is held at the replica's level at the clock phase at which the force
  lets go (``startup.release_levels``); the replica holds ``mid`` at half the supply, its settled
  level with only gates on it; ``cm_c`` starts at the cycle mean of ``cm`` (the same mean through
  resistors that carry no current) and is forced with the other slow nodes.
- ``pi``: the holds are longer. After reset the ramps restart at about 2 ns and the pair's mean
  settles by about 0.53 a cycle at tt and 0.7 a cycle at ss; at 5 ns the level was still 80 uV off
  at tt (4.8 % of a step) and at 6.9 ns 34 uV off at ss (runs fix8), so the first code is held for
  26 cycles (8.7 ns). At ss the DAC output rings for about 4 cycles after a step and the couplers
  reach 0.5 % of the step after 7 to 11 cycles, so the step is held for 14 cycles; the settling
  cycles that the bench prints are still judged against 10.

What is left
------------

A boundary crossing moves the couplers' level by 4 to 6 uV one or two cycles after the quadrant
changes, and the offset then decays over several nanoseconds (tt, debug copies of the boundary deck
at 191/192, the same with the cascode's gate held by an ideal source, so ``cm_c`` is not the
cause). The mode is not traced; the pair's differential recovery through its 20 kohm resistors has
a time constant of that order. A drift of about 1 uV a cycle is 0.05 % of a step a cycle, but the
check's geometric fit cannot tell it from the start of a long decay: with the crossing held for 9
cycles instead of 6 (runs fix9) it read 3.4 to 3.6 % at tt and 0.8 to 1.1 % at ss, so the
crossing stays at 6 cycles, where the same fit read 0.02 to 0.65 % at tt and at most 0.17 % at ss
and ff (runs fix8). The check is kept as it is.

In the boundary deck at code 255 with the new ``pi_ramp``, the release-phase levels and ``mid``
started at half the supply (tt, schematic, debug copy of the bench's deck, first hold still 5 ns)
the residuals were 0.005 % of a step for the crossing hold and under 0.001 % for the step's
hold, and the one-code step settled in 3.4 cycles. The pi bench's own runs at tt, ss and ff are in
the datasheet (Interpolator).

Judged on the ring phase
------------------------

The check above fitted the couplers' level with one decay whose ratio was capped at 0.995 a cycle,
so a level that moved steadily by d a cycle read as about 200 d still to settle: 0.26 and 0.40 uV
a cycle read 2.45 and 3.77 % of a step, while the movement was about 0.003 LSB of phase. The
check now fits the ring phase of each hold as a level plus a steady drift plus one decay
(``pi.drift_decay_fit``), and the phase still to move is the decay left at the last cycle plus the
drift over another hold of the same length. It was first set to 0.05 LSB, half the accuracy that the
DNL row needs, and is now 0.1 LSB (``pi.SETTLED_PHASE_LSB``), the accuracy itself, because at 0.05 LSB
the holds at tt read up to 0.11 LSB on wobbles of about 0.015 LSB. A decay slower than 0.6 a cycle is
taken as drift, because a hold of 9 cycles cannot tell the two apart.

The first run of this check (pi bench at tt, run pi/tt1, schematic) showed that the ring's edges
carry a pattern of three input cycles of up to 0.1 LSB peak to peak after a boundary, the period
after which the 2 ps time grid repeats (1 ns is 500 steps). Fitted sample by sample, the pattern
read as a drift of 0.1 to 0.2 LSB over a hold, and the trade between a slow decay and a drift gave
1.09 LSB on a hold that moved by less than 0.1. The fit now runs on the means of three cycles in a
row, which remove the pattern and keep the model's form, and the crossing hold is judged from its
second cycle, because the ring moves to its new phase within the first and overshoots in the
second. The first hold, shortened to 22 cycles in that run, still rose by about 0.1 LSB over its
last 8 cycles at boundary 2 (0.17 LSB left by the fit), so it is held for 26 cycles again.

With the check on the ring phase, the holds at tt and ss settle to within 0.06 LSB (runs pi/tt2 and
pi/ss1, read again by the final fit), but at ff the ring phase still swings through the first hold:
about +0.18 LSB 3 ns after the ring starts, -0.14 LSB 3 ns later, and back through zero at the end
of the hold at 8.7 ns, a slow oscillation of about 7 ns with little damping (run pi/ff1). The DAC's
output and the couplers' level are settled to 0.02 mV, 1 % of a step, over the same cycles, so the
oscillation is in the ramps, the threshold loop or the ring, and it was not traced. The check reads
0.09 to 0.31 LSB still to move, and the bench stops at ff.

One cause was found and mended on the way. The benches held each ramp pair's cascode gate ``cm_c``,
a node on a 25 ns filter, at the replica's own level of it until the force let go, while its
``.ic`` and its settled level are the cycle mean of ``cm``; the two were 1 mV apart at tt and 4 to
6 mV apart at ss and ff, and the gate then drifted back over 25 ns. The force now lets it go at the
cycle mean (``startup.release_levels``). A copy of the ff deck at code 255 with that level gave
0.28 LSB still to move instead of 0.31 (run cmc), so this drift is not the oscillation.

The first hold at ff
--------------------

The slow mode is the bias loop of ``pi_bias``, the error amplifier on ``ramp_bias`` with the
switched-capacitor node ``va``. It was found in copies of the bench's boundary deck at code 255,
cut to the first hold (9 ns) with the loops' nodes saved (schematic, folders under build/ffosc).
In run ff0 the ramps restart at 2 ns, the ramp sources' common node ``src`` moves from its idle level
of 374 mV to its running level of 413 mV, and its charge through the source devices' gates lifts
``ramp_bias`` by 0.42 mV. The loop pulls it back with an undershoot. The cycle mean of ``ramp_bias`` is
lowest at 6.2 ns, that of ``va`` highest at 8 ns, and ``ring_bias`` mirrors ``ramp_bias``. The ring
phase follows both in about equal parts: from 3.4 to 6.1 ns ``ph0`` moved 0.42 ps earlier, the ``inj0``
pulse 0.20 ps (the ramps' slope) and the ring's lag behind the pulse 0.22 ps (its free-running speed).
Each pair's ``cm`` moved 0.12 mV with ``ramp_bias``. ``cm_c`` and the threshold controls drifted by
0.07 to 0.15 mV without turning, and ``mid`` stayed at half the supply, so none of them carries the mode.

Two things make it an ff problem. At tt (run tt0) the loop holds ``ramp_bias`` 0.22 mV higher with the
ramps running than in idle, so the same restart step of 0.3 mV leaves it only 0.1 mV off, and it is back
within a cycle. The first hold there leaves 0.018 LSB. The loop is also less damped at ff. Its tail
current mirrors the current in ``Rtail_bias``, so at the replica's levels it is 7.6 uA at ff against
5.7 uA at tt, and ``Ccomp`` is 0.9 pF. The ``va`` pole, ``Chold`` over twice ``Csw`` times the clock
rate (1.75 ns), does not move with the corner. The bias block alone, with the ramp sources' gates on ``ramp_bias`` and
their drain stepped by 40 mV (folder build/ffosc/bias, runs k0_tt and k0_ff), overshot by 11 % at tt and
26 % at ff and rang with a period of about 9 ns at ff.

The cure is ``Ccomp`` at 2 pF instead of 1 pF. It halves the step that the restart puts on ``ramp_bias``
(0.22 mV in run ffC), moves the loop's crossover down from the ``va`` pole and leaves the bias levels
where they were. The runs used a copy of ``pi_bias`` with only that value changed, each with its own
start point from the front-end replica. Ring phase still to move at the end of the first hold, as
``pi.drift_decay_fit`` reads it (schematic):

======== ======== ==================== ==================== ====================
Corner   Code     Ccomp 1 pF           Ccomp 2 pF           Ccomp 3 pF
======== ======== ==================== ==================== ====================
ff       255      0.276 LSB (ff0)      0.006 LSB (ffC)      0.033 LSB (ffG)
ff       63       0.153 LSB (ff0_b0)   0.000 LSB (ffC_b0)
ff       191                           0.005 LSB (ffC_b2)
tt       255      0.018 LSB (tt0)      0.011 LSB (ttC)
ss       255      0.026 LSB (ss0)      0.006 LSB (ssC)
======== ======== ==================== ==================== ====================

At 3 pF the step is smaller still, but the loop returns more slowly and the hold drifts by more. The
whole ff deck at code 255 with 2 pF (run ffC_full) gave 0.006 LSB for the first hold, 0.076 LSB for
the crossing hold and 0.009 LSB for the step's hold, against 0.276, 0.060 and 0.008 LSB in run cmc.
The crossing hold's movement is the slow decay under What is left, not this loop: in run ffC_full
``ramp_bias`` moved by 0.015 mV over that hold. At tt the whole deck gave 0.011, 0.003 and 0.004 LSB
with 2 pF (run ttC_full) and 0.018, 0.003 and 0.006 LSB with 1 pF (run tt0_full), with the same
boundary step within 0.06 LSB, the same one-code settling of 7 cycles and the same pulse counts.
At ss the whole deck with 2 pF (run ssC_full) gave 0.006, 0.003 and 0.021 LSB and settled the step in
10 cycles, where the bench's own run pi/ss1, with the earlier start level of ``cm_c``, gave 0.022,
0.008 and 0.026 LSB and 10 cycles. At code 191 the bench's run pi/ff1, also with that level, left
0.125 LSB in the first hold. The pi bench itself, the crossed corners and the doubled wire load have
not been run with 2 pF.

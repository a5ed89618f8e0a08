Common ramp current under mismatch
==================================

What was seen
-------------

One seed of the ``mismatch`` bench at tt moved all four quadrant boundaries together by about
+7 LSB, a quadrant span about 11 % short with the nominal DAC step (Interpolator under mismatch:
span and lock). Every ramp takes its current from ``ramp_bias``, so an error of ``pi_bias`` is
common to all four ramps and acts as a gain error against the DAC. ``pi_inl_mismatch`` needs
that common error near 1 % a sigma, because the INL without mismatch is already 5.4 LSB at tt.

A development deck of ``pi_bias`` alone (kept with its runs under build/bias, not in the
repository) runs it with 3 GHz clocks and the two ramp sources
of the interpolator as its load, each through its steering switch into the ramp mean. The
sources carry no shift, so the current they draw is the common error. Each device of
``pi_bias`` is shifted by its own threshold sigma (15 mV over the square root of fins times
fingers) one at a time, and then every device at once for 20 fixed seeds. Each run starts from
the levels that a first run without mismatch settled to and is read over its last 20 cycles,
which must agree with the 20 before them. The design as it stands, with its 32-fin feed (run
bias/mm_before2, tt, schematic), gave:

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Ramp current a sigma
   * - feed
     - ``Nfeed_top``, ``Nfeed_bottom``, ``Nfeed_switch`` (32 fins)
     - 4.59 %
   * - input pair
     - ``Npair_a``, ``Npair_b`` (4 fins)
     - 3.20 %
   * - mirror load
     - ``Nload_diode``, ``Nload`` (2 fins)
     - 3.12 %
   * - tail
     - ``Ntail_diode``, ``Ntail``
     - 0.17 %
   * - capacitor switches
     - ``Nsw_a_n`` to ``Nsw_b_dump``
     - 0.04 %
   * - ring reference
     - ``Nring_top`` to ``Nring_diode``
     - 0
   * - all
     -
     - 6.41 %

The 20 seeds gave a sigma of 5.96 %, a mean of +1.95 % and a worst seed of -11.2 %. The sum of
the single shifts, weighted by each seed's draws, was within 0.25 % rms of the seeds' own runs.

Cause
-----

The loop sets the feed's current to the switched capacitors' 2 C_sw f V_ref, and the ramp sources
copy the feed through ``ramp_bias``. A threshold error of the feed against the ramp sources
therefore goes straight into the ramp current (4.47 % for one sigma of ``Nfeed_top``, 1.06 % for
its cascode), and the error amplifier's offset does the same against the 350 mV reference, at
0.3 % a millivolt. The ramp sources' own 624 fins give about 1 % a sigma, but that error differs
between the I and Q pairs.

A 24-unit feed, tried and not kept
----------------------------------

In the version tried, the feed was 24 units (768 fins a side of the stack), with the switched capacitors, their switches
and the hold capacitor 24 times larger, so the loop keeps its pole at ``va`` and its ripple. The
capacitors are 232.7 fF, 1.8 % above 24 units, which holds the ramp current at tt to 432.0 uA
against 432.4 uA before (runs bias/step6_tt and bias/step5_before_tt). A switch load of 480 fins
a phase is too much for the input clocks, so each phase had its own chain of three inverters, and
clk_i and clk_ib saw 8 fins each where they see 20.

The input pair was 512 fins a side and the mirror 64 fins a side on 33 kohm each. The mirror
resistors drop about 90 mV, which puts the diode within 10 mV of ``ramp_bias`` at tt. An
undegenerated 256-fin mirror sat 130 mV above ``ramp_bias`` in weak inversion, and the amplifier's
gain of about 17 turned that into -7.6 mV at ``va`` and 4 % less ramp current (run bias/step_tt1,
tt, schematic). The drop is the tail current, set by ``Rtail_bias``, times a resistor, so it holds
over res_scale.

Same deck, run bias/mm_tt3 at tt, schematic:

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Ramp current a sigma
   * - feed
     - 768 fins
     - 0.96 %
   * - input pair
     - 512 fins
     - 0.28 %
   * - mirror load
     - 64 fins on 33 kohm
     - 0.17 %
   * - tail
     - unchanged
     - 0.33 %
   * - capacitor switches and clock drivers
     -
     - 0.03 %
   * - ring reference
     - unchanged
     - 0
   * - all
     -
     - 1.06 %

The 20 seeds gave a sigma of 1.02 %, a mean of +0.51 % and a worst seed of +1.95 %, within
0.08 % rms of the sum of the single shifts. The ramp current without mismatch is 432.0 uA.

The tail's share doubled because the mirror's drop now follows the tail current. Larger tail
devices would take it back to about 0.1 %, which was not simulated.

Loop response
-------------

A second development deck (also under build/bias) lets the loop settle at 3 GHz and then steps both clocks to
3.06 GHz, which asks the switched capacitors for 2 % more current. The ramp current is read as
one mean a cycle, and ripple is peak to peak over the last 30 cycles. The first design ran in a
copy of the deck (runs bias/step5_before_tt, _ss and _ff), the new one in bias/step6_tt and
bias/step6_ff (schematic). The new design at ss had not settled within the deck's 200 cycles after
the step (run bias/step5_ss), so its row is from a copy of the deck with 500 (run
bias/step_long_ss).

.. list-table::
   :header-rows: 1

   * - Corner
     - Design
     - Overshoot
     - Damping
     - Within 1 % of the step
     - ``ramp_bias`` ripple
     - ``va`` - ``vref``
   * - tt
     - first
     - 10.4 %
     - 0.58
     - 15.7 ns
     - 0.034 mV
     - +0.53 mV
   * - tt
     - 24 units
     - none
     - 1 or more
     - 24.8 ns
     - 0.039 mV
     - -0.24 mV
   * - ss
     - first
     - none
     - 1 or more
     - 30.4 ns
     - 0.018 mV
     - -0.18 mV
   * - ss
     - 24 units
     - none
     - 1 or more
     - 114 ns
     - 0.033 mV
     - -2.31 mV
   * - ff
     - first
     - 23.6 %
     - 0.42
     - 15.4 ns
     - 0.060 mV
     - +1.18 mV
   * - ff
     - 24 units
     - 4.6 %
     - 0.70
     - 16.7 ns
     - 0.058 mV
     - +0.54 mV

The damping is read from the overshoot as for a second-order loop. The first design rang at ff
with a period of 9.2 ns, which is the mode that the pi bench shows in its first hold at ff (Holds of
the pi bench not settled to 0.5 % of a step, section The first hold at ff). The first design's
current also rose by 2.44 % at ss for the 2 % clock step, so its current was not proportional to
the clock there.

The loop's bandwidth follows the tail current, which ``Rtail_bias`` sets from the supply less a
threshold, so it is highest at ff and lowest at ss, and cap_scale adds to the spread. With 5 pF on
``ramp_bias`` the damping is 0.70 at ff. Copies of the new design with 3 pF and 4 pF gave 14 % and
9 % overshoot at ff (runs bias/var/ff_c and ff_d, schematic). The same 5 pF leaves the loop
overdamped at ss, where it takes 114 ns to come within 1 % of a step. A tail current taken from the
regulated feed would hold the bandwidth over the corners and let the capacitor come back down,
which was not simulated.

At ss the error amplifier's systematic offset is -2.3 mV (0.7 % of ramp current) against -0.2 mV
before, because the degenerated weak-inversion mirror and the ramp sources' stack do not track
over process and temperature.

Start level
-----------

The benches' front-end replica starts ``ramp_bias`` at 0.62 VDD and reads its levels after 90
cycles. Its deck, run alone with this design, passed its settling check at tt, ss and ff (runs
bias/front_tt, bias/front_ss and bias/front_ff, schematic). At ss ``ramp_bias`` was still moving
0.18 mV in the last 2 ns, so an interpolator deck at ss starts with some of the loop's settling
still to come.

Cost
----

The supply current of ``pi_bias`` at tt was 735 uA against 120 uA, including the clock drivers,
about 0.036 pJ/bit more for each interpolator at 12 Gb/s, and 31 transistors against 19.

Why it was not kept
-------------------

The pi bench's first hold needs the bias loop settled to a small fraction of a millivolt within
about 9 ns of the ramps' restart. The 24-unit version takes 114 ns to settle at ss and leaves a
systematic offset of -2.3 mV there. A copy of the pi bench's boundary deck at ff and code 255 with
an intermediate state of it (5 pF, run ffosc/ffW2, schematic) left 0.88 LSB still to move in the
first hold, with ``va`` falling from 379 to 371 mV through the hold, and with 2 pF (run ffosc/ffW)
1.62 LSB. The design keeps the first ``pi_bias`` with ``Ccomp`` at 2 pF, the cure of the ring at ff
(Holds of the pi bench not settled to 0.5 % of a step, section The first hold at ff), and its
common ramp-current sigma of about 6 % under mismatch. A feed of many units with its loop's tail
current taken from the regulated feed, so that the bandwidth holds over the corners, is the next
step and was not simulated. This is the second attempt on ``pi_inl_mismatch``, after the DAC
buffer's offset (Interpolator under mismatch: span and lock).

A four-unit feed
----------------

The third version keeps the loop's dynamics and scales the parts that set the common error. The
feed is four units (128 fins a side of the stack, an 8-fin switch), and the switched capacitors,
their switches and the hold capacitor are four times larger, so the pole at ``va``, the loop gain
and the ripple stay as they were. The capacitors are 38.53 fF, 1.2 % above four units, because the
0.15 fF wire load on ``sw_a`` and ``sw_b`` is not multiplied with them. Each side of the mirror
load is a stack of two 8-fin devices, and each side of the input pair a stack of three 12-fin
devices, both at the currents of the present design. The tail and ``Ccomp`` (2 pF) are unchanged.
The switches put 80 fins on each clock phase, so each phase has its own two-inverter driver (4 fins
at the input, 16 fins at the output). The version was run as a development copy of ``pi_bias``
and has 33 transistors against 19.

Both development decks were rebuilt under build/bias3, with the bench's 50 ohm clock sources. The
ramp-current deck reproduced the present design's split exactly (feed 4.59 %, input pair 3.20 %,
mirror load 3.12 %, all 6.41 %, run bias3/runs/split_present). The step deck, run on a copy of the
present design with 1 pF, reproduced the first design's rows of section Loop response (tt 10.4 %,
0.58 and 15.7 ns, ss 30.4 ns, runs bias3/runs/step_present_c1_tt and _ss), so those rows are the
1 pF design's. Every figure below is at schematic level, and the mismatch runs are at tt.

Stacks rather than wide devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 16-fin mirror of single devices runs in weak inversion above ``ramp_bias`` and left ``va`` 2.9 mV
low at tt, 4.9 mV at ss and 2.2 mV at ff, for 0.9 %, 2.1 % and 0.9 % less ramp current than the
present design (runs bias3/runs/settle_mirror16_tt, _ss and _ff, with the 32-fin pair). The stack of two 8-fin devices
has the same fins at about the single unit's gate voltage.

An input pair of 32 fins a side in parallel took the loop's overshoot at ff from 11 % to 18 %,
because the pair runs deeper into weak inversion and its gm rises at the same current. Copies of
the four-unit design, run in the clock-step deck at ff and ss, separate the causes:

.. list-table::
   :header-rows: 1

   * - Input pair a side
     - Mirror a side
     - ``Ccomp``
     - Overshoot at ff
     - Damping at ff
     - Within 1 % at ss
   * - 4 fins (present)
     - 2 fins (present)
     - 2 pF
     - 11.1 %
     - 0.57
     - not run
   * - 4 fins (present)
     - two 8-fin devices
     - 2 pF
     - 11.4 %
     - 0.57
     - not run
   * - 32 fins
     - 2 fins (present)
     - 2 pF
     - 16.7 %
     - 0.49
     - not run
   * - 16 fins
     - two 8-fin devices
     - 2 pF
     - 16.9 %
     - 0.49
     - 50.7 ns
   * - 32 fins
     - two 8-fin devices
     - 2 pF
     - 18.2 %
     - 0.48
     - 47.7 ns
   * - 32 fins
     - two 8-fin devices
     - 2.5 pF
     - 14.1 %
     - 0.53
     - 60.5 ns
   * - 32 fins
     - two 8-fin devices
     - 2.75 pF
     - 12.3 %
     - 0.56
     - 67.0 ns
   * - 32 fins
     - two 8-fin devices
     - 3 pF
     - 10.8 %
     - 0.58
     - 72.5 ns
   * - four 8-fin devices
     - two 8-fin devices
     - 2 pF
     - 9.0 %
     - 0.61
     - 76.1 ns
   * - three 12-fin devices
     - two 8-fin devices
     - 2 pF
     - 12.9 %
     - 0.55
     - 62.4 ns

The first row is the four-unit feed alone (run bias3/runs/step_feedonly_ff), which kept the present
design's 0.57 at ff. The other runs are bias3/runs/step_stackonly_ff, step_pair32only_ff,
step_pair16_ff and _ss, step_pair32_ff and _ss, step_c25, step_c275 and step_c3 (ff and ss),
step_pairstack4_ff and _ss, and step_new_ff and _ss. The settling time at ss and the damping at ff
move together with the pair's gm and with ``Ccomp``, and no row is better than the present design
on both. The stack of three 12-fin devices is the version kept for the figures below.

Ramp current and mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~

The ramp current is the mean of one ramp source over the last 20 cycles.

.. list-table::
   :header-rows: 1

   * - Corner
     - Present design
     - Four units
     - Difference
     - ``va`` - ``vref``, present
     - ``va`` - ``vref``, four units
   * - tt
     - 432.3 uA
     - 431.6 uA
     - -0.17 %
     - +0.57 mV
     - -0.35 mV
   * - ss
     - 467.3 uA
     - 465.5 uA
     - -0.39 %
     - -0.09 mV
     - -0.97 mV
   * - ff
     - 414.0 uA
     - 412.9 uA
     - -0.26 %
     - +1.21 mV
     - -0.01 mV

The runs are bias3/runs/settle_present_tt, _ss and _ff and bias3/runs/settle_new_tt, _ss and _ff.
The capacitors were not trimmed further, because the tt difference is within 0.5 %.

Each device was shifted by its own threshold sigma, one at a time (runs bias3/runs/split_new),
and then every device was given the ``mismatch`` bench's own draw for its path under
``xcore.xbias`` (runs bias3/runs/mm_new and bias3/runs/mm_present, seeds 1 to 3 for the present
design and 1 to 20 for the four-unit one):

.. list-table::
   :header-rows: 1

   * - Group
     - Present design
     - Four units
   * - feed
     - 4.59 %
     - 2.33 %
   * - input pair
     - 3.20 %
     - 1.01 %
   * - mirror load
     - 3.12 %
     - 1.28 %
   * - tail
     - 0.17 %
     - 0.07 %
   * - capacitor switches
     - 0.04 %
     - 0.02 %
   * - clock drivers
     -
     - 0.07 %
   * - ring reference
     - 0
     - 0
   * - all, a sigma
     - 6.41 %
     - 2.85 %
   * - seed 1
     - +12.38 %
     - +4.87 %
   * - seed 2
     - +7.78 %
     - +0.25 %
   * - seed 3
     - -0.12 %
     - +2.92 %

The 20 seeds of the four-unit design gave a sigma of 2.02 %, a mean of +1.12 % and a worst seed of
+4.87 % (seed 1). They were within 0.10 % rms of the sum of the single shifts, so the 2.85 % of the
split is the better estimate of the sigma and the 20 seeds drew low. Seed 16 was rerun with 400
cycles, because its last 20 cycles differed from the 20 before by more than 0.02 % after 200. The
mirror's share is above an eighth of the present one because the stacked pair has less gm, which
refers more of the mirror's offset to the input. With the 32-fin pair it was 1.03 % (run
bias3/runs/split_pair32). The ``mismatch`` bench itself was not run with this
design.

Loop response
~~~~~~~~~~~~~

Both designs ran in the clock-step deck with 240 cycles before the step (600 at ss) and 360 after
it. The present design is the one with 2 pF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Design
     - Current step
     - Overshoot
     - Damping
     - Within 1 % of the step
     - ``ramp_bias`` ripple
     - ``va`` - ``vref``
   * - tt
     - present
     - 2.00 %
     - 1.4 %
     - 0.80
     - 16.7 ns
     - 0.019 mV
     - +0.53 mV
   * - tt
     - four units
     - 2.00 %
     - 1.8 %
     - 0.79
     - 17.0 ns
     - 0.011 mV
     - -0.37 mV
   * - ss
     - present
     - 2.44 %
     - none
     - 1 or more
     - 63.7 ns
     - 0.009 mV
     - -0.17 mV
   * - ss
     - four units
     - 2.45 %
     - none
     - 1 or more
     - 62.4 ns
     - 0.007 mV
     - -1.01 mV
   * - ff
     - present
     - 1.98 %
     - 11.1 %
     - 0.57
     - 15.7 ns
     - 0.033 mV
     - +1.17 mV
   * - ff
     - four units
     - 1.99 %
     - 12.9 %
     - 0.55
     - 16.0 ns
     - 0.021 mV
     - -0.02 mV

The runs are bias3/runs/step_present_tt, _ss and _ff and bias3/runs/step_new_tt, _ss and _ff. The
settling time is read to one cycle (0.33 ns). Note that the present design with 2 pF takes 63.7 ns
at ss, not the 30.4 ns of the 1 pF design, so neither design settles within the 9 ns that the pi
bench's first hold needs at ss.

Cost and clock load
~~~~~~~~~~~~~~~~~~~

The supply current of ``pi_bias`` at tt is 203.1 uA against 119.5 uA. The feed takes 60 uA of the
difference, and the clock drivers took 18.6 uA in a copy without them (run
bias3/runs/settle_undriven_tt, with the 32-fin pair). The clock load was read as the charge that the
``clk_i`` source delivers in a cycle at tt:

.. list-table::
   :header-rows: 1

   * - Version
     - Fins on ``clk_i``
     - Charge a cycle
   * - present design
     - 20
     - 0.48 fC
   * - four units, switches on the clocks
     - 80
     - 1.91 fC
   * - four units, with drivers
     - 4
     - 0.16 fC

The interpolator core puts 244 fins on ``clk_i`` and 220 on ``clk_q`` today. Without drivers the
four-unit switches would make that 304 against 220, and the difference would move the I edges
against the Q edges. With the drivers ``clk_i`` carries 228 fins.

In the benches
~~~~~~~~~~~~~~

The four-unit version was then run through the ``mismatch`` bench at tt and the ``pi`` bench at ff
on a copy of the project at commit 8045810 with only ``pi_bias`` replaced (runs val_mm and val_pi_ff,
schematic, the sign-off's own benches).

.. list-table::
   :header-rows: 1

   * - Seed
     - Boundary steps 63/64, 127/128, 191/192, 255/0 (LSB), before
     - after
     - DNL, INL (LSB), before
     - after
   * - 1
     - +14.69, +15.48, +13.42, +14.80
     - +11.11, +11.91, +10.02, +11.17
     - -0.36, 9.34
     - -0.31, 7.50
   * - 2
     - +11.58, +12.18, +12.36, +11.28
     - +7.68, +8.19, +8.41, +7.31
     - -0.33, 7.61
     - -0.26, 5.56
   * - 3
     - +7.99, +5.76, +10.89, +6.00
     - +10.06, +7.70, +12.80, +8.06
     - -0.26, 6.51
     - -0.29, 7.49

Every seed kept lock, and the least settled hold left 0.051 LSB. Seed 3, whose common error went
from -0.1 % to +2.9 %, moved the other way, as the shifts of the new devices are drawn afresh. At ff
the ``pi`` bench completed with its least settled hold at 0.071 LSB (0.068 before), DNL -0.31 LSB
and INL 5.94 LSB, so the slightly lower damping at ff does not show in the first hold.

The design keeps the four-unit version. Its clean-clone CI run (commit 87fa48a) gave the same mismatch figures, and the ``pi`` bench completed at tt, ss and ff with its least settled holds at 0.031, 0.053 and 0.071 LSB. This third attempt on ``pi_inl_mismatch`` meets the row,
with 0.5 LSB to spare on seeds 1 and 3, so a span loop (signoff/pending, ``pi-span-loop``) is still
the way to the design target.

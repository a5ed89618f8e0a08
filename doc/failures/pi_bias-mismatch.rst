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

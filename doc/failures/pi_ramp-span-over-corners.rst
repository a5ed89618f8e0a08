Code span over corners without a span loop
==========================================

What was seen
-------------

The first lane's 63-code span was 77 ps at tt, 87.8 ps at ss and 77.5 ps at ff, so the
boundary steps at ss went back by up to 9.4 ps (DNL -8.2 LSB). Three open-loop attempts
followed, each measured in ``benches/dev/pi_front.sp`` with the DAC replaced by a
bench source through 100 ohm (schematic).

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt span
     - ss span
     - ff span
     - Boundary steps (LSB)
   * - Source headroom: slvt switches, composite cascode sources, 200 fF, 18 units
     - 82.0 ps
     - not run
     - not run
     - +0.5 and +1.6 at tt, alternating
   * - As above with 1 pF on the sink gate, 19.5 units
     - 76.8 ps
     - 71.8 ps
     - 79.4 ps
     - +5.6 and +4.3 at tt, +12.1 and +5.6 at ss, +2.8 to +3.2 at ff
   * - Threshold loop referred to the second stage's trip point
     - (same runs as the second row)
     -
     -
     - rise and fall delays within 1.4 ps at tt and ff, 4.1 ps at ss

Cause
-----

The span is the DAC range over the slope at x plus the slope-dependent part of the
comparator delay. The switched-capacitor bias makes the ramp current proportional to the
supply and to cap_scale, so the slope should track the DAC range. It does not: at ss the
slope at x at tap 0 is 1.59 mV/ps against 1.48 at tt and 1.38 at ff, although the
supply is lowest there. The device capacitance on each ramp node (switch drains and the
comparator through C_series) does not follow cap_scale, and the ring reference shows that
the bias unit itself is 10% low at ss (18.8 uA against 20.9 expected). At ss the falling
segment's comparator is also 4 ps slower than the rising one at equal slope, which adds
about 3 LSB to the tap-0 boundaries and takes it from the tap-63 ones.

Fix
---

Not fixed. Every boundary step is positive at tt, ss and ff, so the DNL stays above
-1 LSB without mismatch, but the steps range from +2.8 to +12.1 LSB. With the step's
mismatch sigma of about 1.3 LSB, +1 LSB at 3 sigma needs +4.9 LSB, which only ss meets
on all four boundaries. The next step is the
replica loop that compares a rising and a falling crossing at the end tap and trims the
ramp current, which removes both the slope error and the common part of the rise and fall
difference.

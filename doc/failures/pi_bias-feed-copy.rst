Feed of pi_bias copying the ramp source low at ss
==================================================

What was seen
-------------

``benches/dev/pi_bias_feed.sp`` runs ``pi_bias`` with its clocks, the two ramp pairs running into
their couplers at mid-scale, and reads the mean drain current of each source stack's cascode half
over the last 20 cycles of 40 ns, divided by its units of 32 source fins. With the 8-fin slvt feed
switch and the 8-fin lvt ring switch (runs feed8_tt, feed8_ss and feed8_ff, schematic) it gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Ramp source a unit
     - Feed a unit
     - Feed against ramp
     - Ring copy against ramp
     - Feed switch drop
     - Ramp source above the ramp mean
   * - tt
     - 22.08 uA
     - 21.91 uA
     - -0.81 %
     - -2.41 %
     - 127 mV
     - 86 mV
   * - ss
     - 23.45 uA
     - 22.48 uA
     - -4.10 %
     - -18.1 %
     - 183 mV
     - 109 mV
   * - ff
     - 21.21 uA
     - 21.07 uA
     - -0.65 %
     - -1.04 %
     - 91 mV
     - 80 mV

The loop holds the feed at the switched capacitors' current, so a feed 4.1 % low a unit at ss put
about 5 % more current into each ramp (457 uA). A steeper ramp shortens the code span and adds to
the positive boundary steps, which were largest at ss.

Cause
-----

The feed switch carried about 11 uA a fin against about 4.5 uA a fin in the ramp's 96-fin steering
switches, so its source node sat 11 to 74 mV higher above its drain than the ramp source's node sits
above the ramp mean, and the feed's stack had less headroom than the ramp source. The loss is largest
at ss, where the supply is 0.665 V. The ring copy has the same 8 fins in lvt and lost far more.

Fix
---

The feed switch is 16 slvt fins and the ring switch 20 slvt fins, the ramp switch's density. At that
density the feed came out 0.31 %, 1.20 % and 0.02 % high at tt, ss and ff (runs feed20_tt, _ss and
_ff), so the feed switch is slightly smaller. The running ramp swings about 0.3 V about its mean and
hands its source from one switch to the other every half period, which may explain why its source
node sits higher than a static switch at that density would put it; that was not simulated apart.
Same deck, runs feed16_ring20_tt, _ss and _ff, schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Ramp source a unit
     - Feed against ramp
     - Ring copy against ramp
     - Ramp current, one source
     - Ring reference
   * - tt
     - 21.88 uA
     - +0.14 %
     - -0.38 %
     - 426.6 uA (430.6 before)
     - 87.2 uA (86.2 before)
   * - ss
     - 22.36 uA
     - +0.75 %
     - -2.46 %
     - 436.1 uA (457.2 before)
     - 87.2 uA (76.8 before)
   * - ff
     - 21.09 uA
     - -0.10 %
     - -0.08 %
     - 411.3 uA (413.6 before)
     - 84.3 uA (84.0 before)

The ring's drain is its diode at about 0.40 V, above the ramp mean, which leaves the 2.5 % at ss.

With the feed switch alone changed, ``ramp_bias`` at ss rose by 3.4 mV and the ring reference fell
by 2.3 %, and the ``pi`` bench at ss measured the ring's bands at 2.470, 2.709, 2.913 and
3.086 GHz, two bands almost equally far from 3 GHz, and picked band 3. With the ring switch changed as well it measured
2.624, 2.856, 3.050 and 3.213 GHz and kept band 2, as before.

The ``pi`` bench at ss
----------------------

The sign-off's ``pi`` bench at ss (schematic, runs pi_ss_feed16 with the feed switch alone and
pi_ss_feed16_ring20 with both) against the CI run of the design before this change at ss:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Feed switch alone
     - Both switches
   * - Boundary steps 63/64, 127/128, 191/192, 255/0
     - +12.39, +9.68, +12.41, +9.63 LSB
     - +9.50, +6.81, +9.46, +6.63 LSB
     - +9.51, +6.81, +9.46, +6.63 LSB
   * - DNL
     - -0.28 LSB
     - -0.24 LSB
     - -0.24 LSB
   * - INL
     - 7.17 LSB
     - 5.88 LSB
     - 5.88 LSB
   * - Least settled hold
     - 0.053 LSB
     - 0.416 LSB
     - 0.436 LSB
   * - CPU
     - about 38 min
     - 24.5 min
     - 26.3 min

Both runs stopped on the hold check of boundary run 3 (255/0). Its ring phase settled within
0.005 LSB from the second cycle after the crossing, but the last ring edge at the old code now falls
1.2 ps after the start of the window that the bench reads as the new hold (one period after the code
change), so the window opens with a sample 6.8 LSB away and the fit reads it as 0.44 LSB still to
move. In the other three runs that edge falls 83 to 250 ps before the window opens. The check, not
the ring, is what failed, and the window must start from the first ring edge after the crossing
before the bench can judge this design at ss.

Under mismatch
--------------

The sign-off's ``mismatch`` bench at tt with both switches changed (run mismatch_tt_feed16_ring20,
schematic) against the CI run of the design before this change:

.. list-table::
   :header-rows: 1

   * - Seed
     - Boundary steps (LSB)
     - Band
     - DNL, INL (LSB), before
     - after
   * - 1
     - +10.55, +11.14, +9.40, +10.53
     - 1 (2.968 GHz)
     - -0.31, 7.50
     - -0.30, 7.25
   * - 2
     - +7.14, +7.69, +7.87, +6.81
     - 0 (3.008 GHz)
     - -0.26, 5.56
     - -0.26, 5.35
   * - 3
     - +9.54, +7.24, +12.39, +7.54
     - 0 (2.965 GHz)
     - -0.29, 7.49
     - -0.29, 7.33

Every seed kept lock, and the least settled hold left 0.058 LSB. The worst INL is 7.33 LSB against
the limit of 8, 0.17 LSB lower than before.

The hold window now opens one and a half periods after the code change, since ``pi_quadrant`` retimes a new quadrant on a ring tap and the last edge of the old code can come up to about a period and a quarter after the change. Read again with that window, the four boundary decks of the ss run above left at most 0.012 LSB and the mismatch seeds at most 0.032 LSB. In the clean-clone CI run of commit 15e4651 the least settled hold left 0.031, 0.088 and 0.084 LSB at tt, ss and ff.

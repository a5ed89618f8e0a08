Lock range against mismatch of the ring current
===============================================

What was seen
-------------

benches/dev/pi_ring_lock.sp moves the pulse frequency against a fixed ring. At tt, band 0
(3.05 GHz free-running) with ring_bias from pi_bias clocked at 3 GHz and bench pulses of 30 ps
through 100 ohm (schematic), the ring held at 3.00 and 3.60 GHz and did not lock at 2.40 and
2.44 GHz, 20 % below its band speed.

Mismatch does not move the pulses. It moves the ring's free-running speed while the pulses stay
at 3 GHz. In a three-seed mismatch run band 0 free-ran at 2.98, 3.56 and 3.36 GHz against
3.05 GHz without mismatch, and the second seed lost lock in a boundary deck, so the lock range
had to be measured the way mismatch moves the ring and set against the spread of its speed.

Lock range
----------

benches/dev/pi_ring_lock_offset.sp keeps the pulses at 3 GHz and moves the ring by a threshold
shift (delvtrand) on the reference diode in pi_bias, which moves every ring on ring_bias as a
mismatch of the reference does. A second ring on the same ring_bias runs free without pulses,
so the offset of the free-running speed from the pulses is measured in the same run. The ring
counts as locked when the delay from inj0 to ph0 3 ns and 1 ns before the end of the run (6
and 8 ns in the 9 ns run used unless stated) agree within 0.5 ps, and the mean ph0 period over
six cycles from 4 ns before the end is within 0.5 ps of the pulses' period. Runs at the band
that each corner's start-up picks, with the ramp bias loop started at the level that start-up
measured (0.4384 V at tt, 0.4267 V at ss, 0.4717 V at ff), schematic:

.. list-table::
   :header-rows: 1

   * - Corner, band
     - Diode shift (mV)
     - Free-running (GHz)
     - Offset from 3 GHz
     - inj0 to ph0 at 8 ns (ps)
     - Locked
   * - tt, 0
     - +75
     - below 1.5
     - below -50 %
     - 51.5, moving 0.37 ps a cycle
     - no
   * - tt, 0
     - +60
     - 1.956
     - -34.8 %
     - 44.1
     - yes
   * - tt, 0
     - +45
     - 2.247
     - -25.1 %
     - 42.9
     - yes
   * - tt, 0
     - +29.7
     - 2.547
     - -15.1 %
     - 41.8
     - yes
   * - tt, 0
     - +21
     - 2.707
     - -9.8 %
     - 41.2
     - yes
   * - tt, 0
     - +12.5
     - 2.857
     - -4.8 %
     - 40.7
     - yes
   * - tt, 0
     - 0
     - 3.059
     - +2.0 %
     - 39.9
     - yes
   * - tt, 0
     - -5.8
     - 3.151
     - +5.0 %
     - 39.5
     - yes
   * - tt, 0
     - -16.3
     - 3.300
     - +10.0 %
     - 38.9
     - yes
   * - tt, 0
     - -28.1
     - 3.453
     - +15.1 %
     - 38.1
     - yes
   * - tt, 0
     - -60
     - 3.757
     - +25.2 %
     - 35.1
     - yes
   * - tt, 0
     - -130
     - 4.097
     - +36.6 %
     - 17.8
     - yes
   * - ss, 2
     - +150
     - below 1.5
     - below -50 %
     - ph0 not following
     - no
   * - ss, 2
     - +100
     - 2.017
     - -32.8 %
     - 52.4
     - yes
   * - ss, 2
     - +60
     - 2.539
     - -15.4 %
     - 50.1
     - yes
   * - ss, 2
     - +45
     - 2.700
     - -10.0 %
     - 49.3
     - yes
   * - ss, 2
     - -80
     - 3.344
     - +11.5 %
     - 46.1
     - yes
   * - ss, 2
     - -250
     - 3.543
     - +18.1 %
     - 44.5
     - yes
   * - ff, 1
     - +45
     - 1.862
     - -37.9 %
     - 38.5
     - yes
   * - ff, 1
     - +30
     - 2.216
     - -26.1 %
     - 37.3
     - yes
   * - ff, 1
     - -30
     - 3.643
     - +21.4 %
     - 32.1
     - yes
   * - ff, 1
     - -45
     - 3.952
     - +31.7 %
     - 23.5
     - yes
   * - ff, 1
     - -65
     - 4.297
     - +43.2 %
     - 7.5
     - yes
   * - ff, 1
     - -80
     - 4.501
     - +50.0 %
     - ph0 slipping
     - no

At ss the reference source runs with about 50 mV across each of its two devices, so the ring
current follows the diode's threshold only weakly, and even 250 mV moves the ring by no more
than +18 %. The lock range is therefore at least -34.8 to +36.6 % at tt, -32.8 to +18.1 % at ss
and -37.9 to +43.2 % at ff, well beyond the 20 % either side that the specification asks for.
As the ring gets faster, ph0 moves earlier against inj0 (40 ps nominal, 7.5 ps at +43 % at ff),
which pi_quadrant's windows must allow for.

The earlier failure at 2.40 and 2.44 GHz came from moving the pulses and not the ring. It is
not how mismatch moves the ring, so pi_ring_lock.sp is kept for the pulse path only.

Spread of the ring speed
------------------------

Every device that sets the ring current was given a threshold shift of +10 mV in
benches/dev/pi_ring_shift.sp (one group a run, 16 ns, speed over the last 3 ns, band 0 at tt),
and each speed change was scaled by that group's sigma under the mismatch model. A group of k
equal devices is counted as k independent shifts. Speed change per mV and sigma at tt
(schematic, before the change below):

.. list-table::
   :header-rows: 1

   * - Devices
     - Change (% per mV)
     - Threshold sigma (mV)
     - Speed sigma (%)
   * - reference diode (pi_bias, 2 fins)
     - -0.547
     - 10.6
     - 5.80
   * - feed source (pi_bias, 32 fins)
     - -1.002
     - 2.65
     - 2.66
   * - ring's pmos diode (16 fins)
     - -0.632
     - 3.75
     - 2.37
   * - ring reference source (pi_bias, 32 fins)
     - +0.837
     - 2.65
     - 2.22
   * - main starving nmos (8 of 2 fins)
     - +0.586 for all eight
     - 10.6
     - 2.20
   * - band 0 leg (14 fins)
     - +0.534
     - 4.01
     - 2.14
   * - error amplifier pair (4 fins each)
     - -0.174
     - 10.6 between the two
     - 1.85
   * - ring's nmos diode (16 fins)
     - -0.448
     - 3.75
     - 1.68
   * - error amplifier mirror load (2 fins each)
     - +0.108
     - 15.0 between the two
     - 1.62
   * - main starving pmos (8 of 2 fins)
     - +0.425 for all eight
     - 10.6
     - 1.59
   * - ring's pmos mirror (16 fins)
     - +0.342
     - 3.75
     - 1.28
   * - cross starving devices (16 of 1 fin)
     - -0.214 for all sixteen
     - 15.0
     - 0.80
   * - main inverters' own devices (16 of 2 fins)
     - +0.131 for all sixteen
     - 10.6
     - 0.35
   * - always-on leg switch (14 fins)
     - +0.014
     - 4.01
     - 0.06
   * - all, root sum of squares
     -
     -
     - 8.6

The same runs at ss (band 2) and ff (band 1) for the largest groups gave these changes per mV:

.. list-table::
   :header-rows: 1

   * - Devices
     - tt
     - ss
     - ff
   * - reference diode
     - -0.547
     - -0.203
     - -0.815
   * - ring reference source
     - +0.837
     - +0.126
     - +1.549
   * - feed source
     - -1.002
     - -0.143
     - -1.577
   * - ring's pmos diode
     - -0.632
     - -0.310
     - -0.825
   * - main starving nmos, all eight
     - +0.586
     - +0.394
     - +0.711

The last two rows at ss and ff ran with the four-unit reference below, against an unshifted
run of their own. The groups not run at ss and ff are scaled from tt by the ratio of these five
groups' sum of squares to the same sum at tt (0.39 at ss and 1.50 at ff, 0.42 and 1.45 with the
four-unit reference). The sigma is a linear estimate, and it puts the three seeds of the mismatch run (-2.3, +16.7 and +10.2 % from band 0's speed) within
two sigma at tt. Against the lock range, with each corner's band offset from 3 GHz added:

.. list-table::
   :header-rows: 1

   * - Corner
     - Speed sigma, one-unit reference
     - Speed sigma, four-unit reference
     - Band offset, four units
     - Fast edge at 3 sigma, four units
     - Lock held up to
   * - tt
     - 8.6 %
     - 6.8 %
     - +2.6 %
     - +22.8 %
     - +36.6 %
   * - ss
     - 3.3 %
     - 2.9 %
     - +1.4 %
     - +10.0 %
     - +18.1 %
   * - ff
     - 12.9 %
     - 9.8 %
     - -0.5 %
     - +28.9 %
     - +43.2 % (not at +50.0 %)

The slow edges (-17.6 % at tt, -7.2 % at ss, -29.9 % at ff) are further inside the range. With
the one-unit reference the fast edge at ff was +37.0 % (band 1 at -1.8 %), about 6 % inside
the last locked point and 13 % from the first that did not lock, and at tt +28 %.

Fix
---

The ring reference in pi_bias carries four units instead of one (Nring_top and Nring_bottom
of 128 fins each, an 8-fin switch replica and an 8-fin reference diode, 80 uA at tt). The
diode and the source keep the density of one unit, so the legs carry the same current and the
bands move by less than 1.3 % (Ring bands off 3 GHz at ff, section Ring reference at four
units). The diode's threshold sigma falls from 10.6 to 5.3 mV and the source's from 2.65 to
1.33 mV, which brings the speed sigma from 8.6 to 6.8 % at tt and from 12.9 to 9.8 % at ff. The
change per mV stays as it was, because the density does not change (rerun at ff with four
units: -0.814 %/mV for the diode, +1.548 %/mV for the source). pi_bias draws 121 uA instead of 55 uA at tt
(46 uW more), against 343 uA for the ring itself in band 0. No device is added.

With the change, benches/dev/pi_ring_lock_offset.sp at ff, where the margin was least, band 1
(schematic). Near the fast edge the delay was still moving by 1.2 ps between 6 and 8 ns, so
those points were run for 15 ns and judged at 12 and 14 ns:

.. list-table::
   :header-rows: 1

   * - Diode shift (mV)
     - Run (ns)
     - Free-running (GHz)
     - Offset from 3 GHz
     - inj0 to ph0 at the end (ps)
     - Locked
   * - +45
     - 9
     - 1.875
     - -37.5 %
     - 38.5
     - yes
   * - 0
     - 9
     - 2.984
     - -0.5 %
     - 35.4
     - yes
   * - -40
     - 15
     - 3.881
     - +29.4 %
     - 27.0
     - yes
   * - -55
     - 15
     - 4.156
     - +38.5 %
     - 11.7
     - yes

The ring holds at the fast edge of 3 sigma (+28.9 %) and about 10 % beyond it.

The feed source, the ring's pmos diode and the main starving nmos now lead the spread. Each of
them would need more current in the legs and mirrors, or a feed of more units that also moves
the ramps, so they are left as they are.

Status
------

Closed for the ring. The seed of the mismatch run that lost lock in a boundary deck ran
band 0 at +18.7 % from the pulses, well inside the range measured here, so the ring's lock
range does not explain that loss. The earlier ph0 edge of a fast ring has not yet been checked
against pi_quadrant's windows, and the mismatch bench has not been run with the four-unit
reference.

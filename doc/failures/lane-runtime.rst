Lane too slow for CI
====================

What was seen
-------------

The first lane took 19 CPU seconds a bit at tt (about 85 minutes for the 29 ns run), where about one CPU second a bit had been expected for a whole lane. In CI the three corners ran together, and the tt lane reached the deck's 90 minute limit, so its rows were not measured.

Cause
-----

The deck had about 6500 BSIM-CMG devices, 3200 of them in the 36 driver slices, and each device is evaluated in every Newton iteration. The step was short where nothing needed it. Every edge of the four pulse clocks is a breakpoint, after which ngspice restarts with a tenth of the step, and ``trtol=1`` cut the step further wherever data flowed. The sparse solver was SPARSE 1.3.

The first 5 ns of the tt deck, one thread each, eight runs side by side:

.. list-table::
   :header-rows: 1

   * - Deck
     - Seconds
   * - 36 slice instances, pulse clocks, trapezoidal, trtol=1, SPARSE
     - 1299
   * - slices in parallel as one instance a group (four in all), otherwise as above
     - 717
   * - as above, trtol=7
     - 518
   * - as above, trtol=1, KLU
     - 521
   * - as above, gear, KLU
     - 424
   * - as above, clocks as harmonic sine sources
     - 375

Removing both aggressors' breakpoints saved only 7 % of the steps, so they stay.

Fix
---

Slices with the same inputs are one ``driver_slice`` instance with a ``units`` parameter, which multiplies its fingers and wire loads and divides its resistors. Without mismatch this is the same circuit but for how the model scales fingers, and a test compares the DC pad current of twelve slices with that of one instance of twelve units to 0.1 % (``tests/test_lane.py``). The two differed by 0.011 and 0.013 % at tt for codes 75 and 78. The clocks are the odd harmonics of a 3 GHz square wave up to the 11th with Lanczos weights, 14 ps from 20 to 80 %, so they set no breakpoints. The lane runs gear with KLU. The largest step then had to come down from 4 ps to 2 ps for the Newton iterations (``lane-timestep.rst``), which gives back part of the gain.

After these changes the lanes of 2026-12-20 took 12.3 CPU seconds a bit at tt (53 minutes), 10.5 at ss and 13.8 at ff. That is still over the 30 minute aim of CI, which stays open in signoff/pending (``ci-time``). The remaining cost is the devices themselves: 3600 BSIM-CMG instances, two thirds of them in the two interpolators, each evaluated in every Newton iteration at about 2 ps steps.

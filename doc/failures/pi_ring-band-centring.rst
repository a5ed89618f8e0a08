Ring bands off 3 GHz at ff
==========================

What was seen
-------------

The first band table (six units of stage current at band 0, one and two more on the band
bits) let the ring free-run at 2.40 GHz in band 0 and 3.05 GHz in band 2 at ff, so no band
was within 5 % of 3 GHz there. The wide lock range hid it until an assembled deck locked
half a period off (interpolator-ff-start.rst).

Cause
-----

The ring speed follows its bias current less than in proportion, and by a different power
at each corner, so a step of one unit moved the speed by 9 to 17 %, more than the 10 % band
that each band must cover. The bias current from pi_bias also differs from the ideal 20 uA
that the ring-only decks assumed.

Fix
---

Band 0 now has seven units of stage current, and the band bits add a half unit and one and
a half units (7, 7.5, 8.5 and 9 units). The legs are half-unit devices against a 16-fin
reference diode. benches/dev/pi_ring_free.sp with ring_bias from pi_bias and the ramp bias
loop started at its settled level (schematic) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0 (GHz)
     - Band 1 (GHz)
     - Band 2 (GHz)
     - Band 3 (GHz)
     - Band within 5 %
   * - tt
     - 3.049
     - 3.200
     - 3.481
     - 3.608
     - 0 (+1.6 %)
   * - ss
     - 2.759
     - 2.864
     - 3.049
     - 3.130
     - 2 (+1.6 %)
   * - ff
     - 2.823
     - 2.994
     - 3.306
     - 3.456
     - 1 (-0.2 %)
   * - ss devices at 0 C
     - 2.706
     - 2.833
     - 3.056
     - 3.153
     - 2 (+1.9 %)
   * - ff devices at 105 C and 0.665 V
     - 2.781
     - 2.910
     - 3.183
     - 3.296
     - 1 (-3.0 %)
   * - ss devices, res_scale 0.8, cap_scale 0.9
     - 2.771
     - 2.880
     - 3.074
     - 3.161
     - 2 (+2.5 %)
   * - ff devices, res_scale 1.2, cap_scale 1.1
     - 3.147
     - 3.306
     - 3.637
     - 3.794
     - 0 (+4.9 %)

A band of four units ran below 2.2 GHz at tt in the same deck, which is why the table
starts at seven.

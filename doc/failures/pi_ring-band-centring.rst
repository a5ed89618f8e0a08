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
starts at seven. Every row above comes from a ring reference of one unit.

Ring reference at four units
----------------------------

The ring reference in pi_bias now carries four units (80 uA into an 8-fin diode) instead of one
(20 uA into 2 fins), to narrow the ring's speed spread under mismatch (Lock range against
mismatch of the ring current). The diode and the legs keep their density of 10 uA a fin, so
the legs' current and the band table are unchanged. The same deck at the three locked corners, with the ramp bias loop
started at 0.4384, 0.4267 and 0.4717 V (the levels that start-up measured at tt, ss and ff),
schematic:

.. list-table::
   :header-rows: 1

   * - Corner, reference
     - Band 0 (GHz)
     - Band 1 (GHz)
     - Band 2 (GHz)
     - Band 3 (GHz)
     - Band nearest 3 GHz
   * - tt, one unit
     - 3.066
     - 3.221
     - 3.499
     - 3.630
     - 0 (+2.2 %)
   * - tt, four units
     - 3.079
     - 3.230
     - 3.511
     - 3.638
     - 0 (+2.6 %)
   * - ss, one unit
     - 2.761
     - 2.865
     - 3.050
     - 3.131
     - 2 (+1.7 %)
   * - ss, four units
     - 2.753
     - 2.857
     - 3.042
     - 3.124
     - 2 (+1.4 %)
   * - ff, one unit
     - 2.786
     - 2.947
     - 3.264
     - 3.411
     - 1 (-1.8 %)
   * - ff, four units
     - 2.808
     - 2.985
     - 3.294
     - 3.442
     - 1 (-0.5 %)

Every band moves by less than 1.3 %, and every corner keeps its band. An 8-fin diode at
20 uA with legs of 4 fins a half unit, which costs no current, was tried first. It ran band 0
at 3.285 GHz at tt (+7 %) and 3.206 GHz at ss (+16 %), because the mirror at a quarter of the
density no longer tracks over corners.

Boundary steps differ between the two kinds of boundary
=======================================================

What was seen
-------------

The ``pi`` bench's direct boundary decks (schematic, runs fix2.pi.tt and fix2.pi.ff of
``signoff sim signoff/writepath.toml pi``) stepped:

.. list-table::
   :header-rows: 1

   * - corner
     - 63 to 64
     - 127 to 128
     - 191 to 192
     - 255 to 0
   * - tt
     - +2.06 LSB
     - +6.12 LSB
     - +2.21 LSB
     - +6.88 LSB
   * - ff
     - -1.28 LSB
     - +6.79 LSB
     - -1.26 LSB
     - +6.55 LSB

The boundaries into an odd quadrant (falling ramp segment) step about 4 LSB less than those into
an even one at tt and 8 LSB less at ff, so at ff the DNL there is -2.28 LSB against the limit of
-1.

Cause
-----

Half the difference of the two kinds is a delay of the falling-segment quadrants against the rising
ones: about -2.6 ps at tt and -5.2 ps at ff (odd quadrants early). The comparator's falling-segment
output goes through its inverter and the rising one through its pass gate, and the two ramp segments
are made by the source and the sink, whose slopes near the threshold differ; the spread grows at ff.
The mean of the two kinds is the span's error, +4.2 LSB at tt and +2.8 LSB at ff.

Status
------

Attempt 1: the boundary decks were made to start and complete at every code
(doc/failures/interpolator-odd-quadrant-start.rst), which measured the difference above.

Attempt 2: the ramp pairs' restart latches drive the steering gates through buffers, so that the
restart lands at the quarter-period clock at ss too (pi_ramp-restart.rst). The pi bench's boundary
decks then stepped +4.8, +8.4, +4.8, +8.7 LSB at tt, +12.0, +6.8, +12.0, +7.0 at ss and +2.3,
+9.3, +2.1, +9.1 at ff (clean-clone CI run of that revision): the two kinds still differed by 4 to
7 LSB.

Attempt 3: the DAC string spans 0.188 of the supply instead of 0.195, so every boundary steps about
2 LSB more and all of them stayed positive (the figures of attempt 2 are with this span).

Attempt 4: the comparator's falling-input path. Once the bench's start levels were settled
(pi-hold-settling.rst: the threshold loop's reference and the forced levels), the boundary decks
stepped +9.9, +4.8, +9.9, +5.0 LSB at tt, +15.6, +5.4, +15.8, +5.7 at ss and +8.6, +4.9, +8.3,
+5.0 at ff (pi bench runs fix6, schematic): now the boundaries into odd quadrants stepped 4 to
10 LSB more, and the INL at ss was 8.36 LSB against 8. Part of the earlier difference had come from
the threshold loop drifting during the holds. ``benches/dev/pi_comparator_delay.sp`` (one threshold
loop, one comparator on a rising and one on a falling input at 2 mV/ps) measured the falling input
2.97 ps (tt), 5.69 ps (ss) and 1.95 ps (ff) later than the rising one, which accounts for most of
the difference at 1.3 ps an LSB: the falling input goes through the minimum 2-fin inverter and the
rising one through the pass gate. In copies of that deck a wider head (144 fins) or a narrower foot
(88 fins), each with the threshold's replica scaled alike, changed it by less than 0.1 ps at tt and
ss. With the inverter at 5 fins the same deck gives -0.62 ps (tt), +1.38 ps (ss) and
-1.08 ps (ff), and the boundary decks stepped +7.40, +7.83, +7.46, +7.87 LSB at tt, +12.44, +9.75,
+12.50, +9.88 at ss and +5.89, +6.93, +6.08, +7.03 at ff (pi bench runs fix8, schematic). The two
kinds now differ by less than 1.1 LSB at tt and ff and by 2.7 LSB at ss; the mean step, the span's
error, still varies from +6.5 LSB (ff) to +11.1 LSB (ss), which a span loop would hold
(signoff/pending, pi-span-loop).

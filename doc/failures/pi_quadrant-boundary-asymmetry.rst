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

Attempt 1 (this revision): the boundary decks were made to start and complete at every code
(doc/failures/interpolator-odd-quadrant-start.rst), which measured the difference above. Further
attempts are listed below as they are made.

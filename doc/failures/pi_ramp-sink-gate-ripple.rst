Sink gate ripple bending the falling ramp
=========================================

What was seen
-------------

After the source was given its headroom (see pi_ramp-source-headroom.rst),
``benches/dev/pi_front.sp`` at tt measured the falling slope 9.6% steeper than the
rising one at the ramp mean, and the falling slope ran from 2.44 mV/ps near the top of the
DAC range to 1.38 mV/ps near the bottom, where the rising slope ran only from 1.98 to
1.54 mV/ps. The spans followed the slopes: 84.2 ps for the comparators on the rising
segment and 79.8 ps for those on the falling one, so the boundary steps alternated
between +0.5 and +1.6 LSB (schematic).

Cause
-----

The sink's gate is the sensed common mode ``cm``, which had only the gates and the
two 4 fF sense capacitors on it. The sink's drain follows the falling ramp down by about
0.3 V in every half period, and its gate-drain capacitance pulled ``cm`` down by 30 mV
each time (0.3465 V to 0.3165 V). The sink works in weak inversion, so its current fell by
a third over each falling segment.

Fix
---

``cm`` is held by 1 pF to ground, and the sense resistors are 20 kohm so the common mode
still settles in about 11 ns. In the same deck at tt the slopes about the mean now match
within 2.3%, the falling slope runs from 2.03 to 1.73 mV/ps, close to the rising segment's
2.14 to 1.67 mV/ps, and the four spans lie within 1.3 ps of each other (schematic).

Later change: the 1 pF rang with the common-mode loop (pi-hold-settling.rst) and is gone. The
cascode, whose drain carries the sawtooth, now takes its gate from ``cm_c`` (the pair's mean through
2 x 100 kohm on 0.5 pF), and ``cm`` drives only the lower device, whose drain the cascode holds. In a
copy of the pi bench's front-end replica at tt ``cm`` then rippled 2.1 mV peak to peak (1.5 mV with
the 1 pF), and in a debug copy of the boundary deck at tt the ramp's rising and falling slopes were
2.31 and 2.32 mV/ps (schematic).

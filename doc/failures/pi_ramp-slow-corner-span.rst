Code span too wide at the slow corner
=====================================

What was seen
-------------

In ``benches/dev/pi_front.sp`` at ss, at polarity 0, codes 0 to 63 moved pulse 0 by
87.1 ps, more than the 83.3 ps of a quadrant (schematic). At tt the same span is 77.2 ps
and at ff 77.5 ps. The ramp swung 253 mV at ss against 304 mV at tt, a ratio of 0.83
where the supply ratio is 0.95.

Cause
-----

The ramp slope about its mean at ss is about 12% below what the switched-capacitor bias
should give (see the note on the bias switches), and the slope at x near the end of the
rising segment is lower again because of the coupler load. The DAC span scales with the
supply alone, so a ramp that falls short of 0.43 VDD widens the span. With a span above
a quadrant, each quadrant boundary steps back by about 2 ps, a DNL near -2.8 LSB.

Fix
---

Not fixed. The bias current at ss must be traced first, since a 12% shortfall is enough
to explain the span.

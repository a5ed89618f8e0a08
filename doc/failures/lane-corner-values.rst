Lane values looked up by corner name
====================================

What was seen
-------------

The lane took its launch-to-pad time, the DQS receiver delay, the ring band and the bias loops' start levels from tables keyed by corner name. At a crossed corner the bench stopped with a KeyError. Under ``--at pi_wire_scale=2`` it kept the tt values, although ph0 moves by 26.9 ps there. The ss receiver delay had been measured with a sine input, so at ss the strobes started 0.125 UI early.

Cause
-----

The values came from block runs at the three locked corners and were copied into ``writepath/codes.py``. signoff keeps the corner's name in an ``--at`` run, and a crossed corner has no entry.

Fix
---

The lane measures what it needs in its own run. The band and the loops' start levels come from ``startup.operating_point``. A short centring run with the aggressors held low gives the launch-to-pad time from the near pad's edges and the DQ code's correction from the eye and the strobes, which takes in the receiver delay, and the counted run follows at the corrected code. The receiver delay is printed for reference (``receiver_delay_ps``).

The centring runs (schematic) measured launch-to-pad times of 712.0 ps at tt and 721.8 ps at ss and receiver delays of 19.2 and 26.8 ps, and moved the DQ code from 32 to 49 at tt and to 53 at ss. The counted runs' strobes then sat 0.012 UI late at tt and 0.057 UI early at ss.

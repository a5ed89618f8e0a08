Pulse width
===========

What was seen
-------------

With a delay chain of seven one-fin inverters, ``pi_pulse`` gave pulses of 43 ps in
``benches/dev/pi_front.sp`` at tt, against about 30 ps wanted.

Cause
-----

Each one-fin inverter with its wire load takes about 5.5 ps at tt, more than the 4 ps
assumed.

Fix
---

The chain has five inverters. The pulse is now 33.4 ps wide at tt (schematic, same deck).

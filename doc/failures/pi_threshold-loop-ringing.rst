Threshold loop ringing
======================

What was seen
-------------

In the first 20 ns run of ``benches/dev/pi_front.sp`` at tt (code 32, polarity 0), the
comparator control voltage wandered between 0.3335 V and 0.3483 V with a period of about
20 ns and had not settled at the end. The pulse times followed it by about 1.5 ps peak to
peak.

Cause
-----

The replica inverter in ``pi_threshold`` has 168 fins on each input device, and its input
sits on the half-supply divider (two 100 kohm resistors). The Miller charge of the replica
moved that node through 50 kohm, and the node is also the reference of the error
amplifier. This added a slow pole of about 10 ns inside the loop.

Fix
---

The divider output is decoupled by 0.5 pF to each rail, so it keeps tracking half the
supply. After the change the control voltage measured 340.55 mV in every run of the deck
at tt, constant to 0.01 mV from code to code.

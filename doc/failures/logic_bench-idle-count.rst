Idle cases one core cycle long
==============================

What was seen
-------------

A check of the idle cases against a copy of the logic whose write pointer did not stop in idle (logic
bench, stand-in description at tt) failed the case named even and passed the case named odd, the
opposite of what the pointer relation predicts.

Cause
-----

The bench lowered the idle request one core cycle late, so ``pi_idle`` stayed high for 38 and 39 core
cycles instead of 37 and 38.

Fix
---

The bench counts the core cycles that ``pi_idle`` is high and checks that count against the case's.
With the count right, the copy without the write stop fails the odd case and passes the even one, and
the logic passes both.

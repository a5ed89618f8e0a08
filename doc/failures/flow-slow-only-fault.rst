Slow-corner-only flow still meets hold at the fast corner
=========================================================

What was seen
-------------

The planted fault ``flow-slow-only`` tells the flow the slow corner alone, so its hold repair never looks at the fast corner. Its run (same flow configuration otherwise, sign-off's ``flow`` bench in a patched copy) met every row: no routing violation, setup slack 21.4 ps (slow) and 255.5 ps (fast), hold slack 14.3 ps (slow) and 11.2 ps (fast). The flow told both corners gave 13.1, 252.0, 11.5 and 7.8 ps with the same bench. The fault is not caught by ``flow_hold_fast``.

Cause
-----

With these constraints hold binds at the slow corner. The repair at the slow corner, with its 10 ps margin, leaves every path at the fast corner with positive hold slack: the kit's fast Liberty shortens the data paths, the clock trees' latencies and skews by about the same factor, and the flip-flops' hold times there (at most about 15 ps) are shorter than at the slow corner (up to about 30 ps). No constraint was changed to make the fault fail.

Fix
---

Open. The patch stays in tests/faults but is not entered as a ``[[fault]]``, because it is not caught and its bench is not yet in the sign-off (signoff/pending, ``fault-flow-slow-only``). A fault that the fast corner's hold would catch needs paths whose hold binds at the fast corner, which this design and its honest constraints do not have.

First retrack request at once
=============================

What was seen
-------------

In the ``retrack`` case (logic bench, stand-in description at tt, 128 core cycles between retracks)
the positions read at the first temperature step were up to 4 codes from the trained ones, for lane 7
at 144 against 148, which the case's one-step check failed.

Cause
-----

The interval timer ran from the end of training whether or not retracking was enabled, so the first
request came on the cycle that enabled it, and the positions were read while the lanes were probing
their edges.

Fix
---

The interval timer is held at zero while retracking is disabled, so the first request comes one
interval after it is enabled. The bench reads the positions between retracks, after ``retrack_req``
falls.

Sweep counter shared with the probe timer
=========================================

What was seen
-------------

In the first run of the byte's training around the model (logic bench, skew case, stand-in
description at tt) every lane stayed in the coarse sweep. After 66,000 core cycles the lanes stood at
position -140 and the training had neither ended nor failed.

Cause
-----

One counter held both the number of coarse probes done and the flush and count timer of each probe.
Every probe ran the counter down to zero, so the sweep never reached its 80th probe.

Fix
---

``lane_train`` has a timer of its own for the probe (``probe_timer``), and the loop counter is left to
the sweep, the edges and the follow steps.

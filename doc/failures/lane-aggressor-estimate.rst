Lane aggressors off their phase once the centring run went
==========================================================

What was seen
-------------

In the clean-clone CI run of commit 28e0476 the lane chose an aggressor phase of 0.69 UI at every
corner, but the phase that its counted run read back from the near pad was 0.69 UI at tt, 0.58 UI at
ss and 0.75 UI at ff. The eye at ss was therefore measured with its aggressors 0.11 UI early of the
phase that closes it most.

Cause
-----

The aggressors are bench sources, timed when the deck is written, so the bench needs the victim's
launch-to-pad time before the counted run. The centring run used to measure it; with the codes now
coming from the RTL that run went, and the bench set the aggressors from a fixed 8.5 UI. The counted
run's launch-to-pad time was 708.3, 717.6 and 703.5 ps at tt, ss and ff, 8.50, 8.61 and 8.44 UI.

Fix
---

Most of that spread is the driver and pad, which the model's pulse run already measures at the corner
before the counted run (60.7, 72.1 and 54.3 ps in the same CI run). The rest of the launch-to-pad time
was 647.6, 645.5 and 649.2 ps, so the bench now sets its aggressors from 647.6 ps plus the pulse run's
pad delay. In the clean-clone CI run of commit 5840442 the phase read back was 0.688, 0.715 and 0.669 UI
at tt, ss and ff against 0.6875 chosen, within 2.3 ps (0.03 UI, under half of the model's 1/16 UI grid),
and the eye at ss was 122.2 mV and 0.744 UI against 125.4 mV and 0.742 UI with the aggressors early. The
bench prints the phase it chose (``model_aggressor_phase_ui``) beside the one it read back
(``aggressor_phase_ui``).

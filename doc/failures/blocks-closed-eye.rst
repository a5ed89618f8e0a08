Blocks stopping on a closed eye
===============================

What was seen
-------------

In the CI run of the logic's first commit the planted fault ``ffe-post-inversion`` (the FFE post
stream wired without its inversion) was not caught: the ``blocks`` bench at ff exited with
``ClosedEyeError: the eye is closed at 1e-12 and 0.2007 V`` and printed no ``margin_ui``, so the
row gave no value at that corner and went from pass to no value instead of from pass to fail.

Cause
-----

With the post tap adding to the next bit, the model's eye at the corner has no span open at 1e-12.
The bench took the eye's opening at the corner without a guard, while the training and the logic
after it already report a margin of 0 where the byte cannot be trained. At ZQ codes from the DC
search of earlier commits the faulty eye at ff still opened a little, so the fault was caught
there; the ZQ curve's codes (27 and 30 at ff) close it.

Fix
---

A closed eye at the corner is the case where the byte has no margin: the bench prints
``model_width_1e12_ui`` and ``margin_ui`` as 0 with the model's reason on its log and ends. The
faulty copy's ``blocks`` at ff (``signoff sim signoff/writepath.toml blocks --corner ff`` on a
patched copy) then printed ``margin_ui = 0`` and missed the row.

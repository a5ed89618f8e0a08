DAC tap not reversed in even quadrants
======================================

What was seen
-------------

``code_walk`` put out each code as its Gray-coded quadrant bits and code[5:0], so ``tap0..tap5`` of
every interpolator carried code[5:0] in every quadrant. The interpolator's own map needs the tap
63 - code[5:0] in even quadrants, where the comparators fire on the rising ramp and a higher tap
fires earlier. On the chip the phase therefore ran backwards in quadrants 0 and 2, and each one-code
step across a quadrant boundary moved the DAC through its whole span.

The benches did not show it, because every transistor deck turned a code into its tap by the
interpolator's map in Python, and the logic bench read the low six bits of ``dq_code`` as code[5:0].
No deck took its tap levels from the bits that the RTL drives.

Once the decks took the taps and quadrant bits from ``code_walk`` in Icarus, and the logic bench
decoded each select word by the interpolator's map, the design before the fix gave:

- ``pi`` at tt (development run, schematic): every direct boundary deck moved the ring by about a
  quarter period at a one-code change. The 127/128 step measured +64.2 LSB, and in the 63/64,
  191/192 and 255/0 decks the ring's phase jumped 103 to 128 ps in one cycle. The bench stopped
  with lock lost, so ``pi_dnl`` and ``pi_inl`` had no figure and failed.
- ``logic`` (development run, Icarus): 13 of 16 cases failed. The ``code_map`` case found 1152
  held codes (128 codes on each of the nine walks) and 9 trained codes off the map
  (``code_map_errors`` 1161). Every case that walks a code saw a one-code step move the
  interpolator by 67 codes, and the lanes of ``skew`` and ``retrack`` ended up to 19 ps from their
  eye centres.

Cause
-----

The reversal lived only in the benches' code split. The logic, whose codes the interpolator
actually receives, did not apply it.

Fix
---

``code_walk`` builds the select word with the tap reversed in even quadrants, so ``dq_code`` and
``dqs_code`` carry the Gray-coded quadrant bits and the DAC tap, and a one-code step changes
either the tap or one quadrant bit, never both. After the fix the ``logic`` bench passed its 16
cases with ``code_map_errors`` 0 (development run), and the interpolator decks that the benches
build are the same text as before the change, because the RTL's pins now equal the interpolator's
map at every code.

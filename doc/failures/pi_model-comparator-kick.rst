Model table read behind the comparator's kick
=============================================

What was seen
-------------

The first ``pi`` run with the interpolator model (``signoff sim`` at tt, schematic) gave
``model_table_max_diff_lsb`` 0.84 and ``model_table_rms_diff_lsb`` 0.34 against the spliced table.
The difference had the same shape in every quadrant: near zero at the held codes (steps 0, 32 and
63, taps 63, 31 and 0) and up to +0.8 LSB midway between them. The model then took each code's
crossing on every held wave and interpolated the times linearly in the DAC level.

Cause
-----

When a comparator switches, its input stage kicks x through the gate capacitance. A held wave is
clean only up to its own crossing, so a code that crosses later than a held level was read on a
wave already kicked. The comparator delay was taken against the slope at the crossing, where the
kick bends the wave too, which gave single steps of 0.6 LSB where the model moved from one held
wave to the next.

Fix
---

Each code is read on the held wave whose own crossing comes next after it, so the wave is still
clean there, and that wave's error at the held level behind the code is taken out in proportion,
so the table passes through every held level's own crossing. The slope for the comparator delay
is taken over the 20 ps before the crossing, both in the fit and in the table. The rerun at tt gave
0.26 LSB largest and 0.10 LSB rms difference, with model boundary steps of +7.92, +7.98, +7.92 and
+7.98 LSB against the direct +7.85, +8.11, +7.71 and +7.87 LSB.

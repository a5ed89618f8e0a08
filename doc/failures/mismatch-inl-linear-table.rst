Mismatch INL from a table linear in the DAC level
=================================================

What was seen
-------------

The ``mismatch`` bench was first written to take each seed's INL from its DAC levels by DC and the
phases of the eight directly stepped codes, with each quadrant's phase linear in the DAC level between
its first and last codes. The ``pi`` bench at tt (run pi/tt1, schematic) printed how far such a table,
built from its own DAC levels and direct runs, lies from the spliced composite table: 1.99 LSB of
INL (``linear_inl_error_lsb``), against INL 5.34 LSB. The mismatch rows would have been judged on a
figure up to 2 LSB off.

Cause
-----

Within a quadrant the phase is not linear in the couplers' DC level. The comparators cross the
triangle at a slope that changes towards its corners, and the comparator delay depends on that
slope, so each quadrant's phase bows by about 2 LSB between its ends.

Fix
---

The bench runs the four composite sweeps once without mismatch, beside the seeds, and takes from
them each quadrant's curvature: its phases less the line in the DAC level through its first and
last codes (``pi.curvature``). A seed's table is its own line (its DAC levels, its directly stepped
end codes) plus that curvature. Mismatch moves a quadrant's ends and its DAC levels to first order,
and both are measured on the seed. How the curvature itself moves under mismatch is not measured;
it is a second-order effect of the ramps' shape and the comparators' slope dependence.

Lock range short below the band speed
=====================================

What was seen
-------------

benches/dev/pi_ring_lock.sp at tt, band 0 (3.05 GHz free-running), ring_bias from pi_bias
clocked at 3 GHz and bench pulses of 30 ps through 100 ohm (schematic):

.. list-table::
   :header-rows: 1

   * - Pulse frequency (GHz)
     - Offset from band speed
     - Period error (ps)
     - ph0 after inj0 (ps)
     - Duty cycle
   * - 2.40
     - -21 %
     - -137.6
     - not locked
     - 0.31
   * - 2.44
     - -20 %
     - -124.7
     - not locked
     - 0.39
   * - 3.00
     - -2 %
     - 0.0
     - 35.6
     - 0.50
   * - 3.60
     - +18 %
     - 0.0
     - 38.4
     - 0.50

The ring does not lock 20 % below its band speed, so the lock range of at least 20 % either
side is not met on the low side.

Cause
-----

Not yet known. The band table now gives band 0 seven units of stage current instead of
six, so the 3-fin injection device meets a stronger ring, and a short of the node pair can
advance a late ring more easily than it can hold back an early one.

Status
------

Open. The bands lie within 5 % of 3 GHz, so the interpolator runs well inside the range
that locks, but the margin below the band speed has not been restored.

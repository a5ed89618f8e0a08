Lane eye measured at the wrong aggressor phase
==============================================

What was seen
-------------

The lane's aggressors switched with the victim at the near pads. That phase closes the eye width most, but not its height. A linear model of the channel in the lane's loads (``writepath.channel.lane_steps``, schematic, 40 ohm sources with 20 ps edges, the lane's PRBS7 streams) gives these heights at ss and tt, scaled to VDD:

.. list-table::
   :header-rows: 1

   * - Aggressors after the victim (UI)
     - 0
     - 0.25
     - 0.5
     - 0.625
     - 0.6875
     - 0.75
     - 0.875
   * - ss (mV)
     - 139.7
     - 141.3
     - 133.3
     - 125.5
     - 124.1
     - 125.9
     - 134.0
   * - tt (mV)
     - 150.3
     - 149.9
     - 144.8
     - 134.9
     - 131.6
     - 132.9
     - 142.8

The eye printed with aligned aggressors was therefore about 15 mV taller than the one the aggressors can leave.

Cause
-----

Far-end crosstalk is close to the derivative of the aggressor's edge, so it peaks at the far end while the aggressor edge arrives, which is about the victim's own transition when both switch together. The victim's eye height is taken near the middle of the bit, where crosstalk from aligned aggressors has already passed. Aggressors about 0.7 UI late put their crosstalk on the victim's eye centre.

Fix
---

The bench runs the model at the corner, in sixteenths of a UI, and switches the aggressors at the phase of the lowest model height. The phase is measured from the victim's bit edges at the near pad (``launch_to_pad_ps``), corrected by the 15 ps that a 40 ohm source takes to bring its pad to half level, and is printed as ``aggressor_phase_ui``. The eye and errors of the lane are those at that phase.

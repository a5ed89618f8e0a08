ZQ decision decks stopped at the strobe
=======================================

The zq bench's first decision decks ran with a largest time step of 5 ps, as the driver sweep does. At tt the time step collapsed at the comparator's strobe ("Timestep too small", with a static node of a kit inverter named as the culprit), and trtol=1 and KLU did not help. With gear the tt deck completed at 4, 3 and 2 ps, with decision times within 0.5 ps of each other, so the bench first ran at 4 ps with a rerun at 2 ps where the step collapsed.

At ff the step collapsed at 4 ps in 35 of 45 decisions, and a deck that collapsed also did so at 3 and 3.5 ps and with trapezoidal integration, reltol=1e-4, rshunt or maxord=2. The failed attempts brought the bench to 266 CPU seconds at ff. The decision decks now run with gear at 2 ps from the start, and the comparator's output is read 300 ps after the strobe, because the latch holds it until the clock falls, rather than at the logic's sampling edge a core cycle later. A decision then costs about 3 CPU seconds.

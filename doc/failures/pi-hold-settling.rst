Holds of the pi bench not settled to 0.5 % of a step
====================================================

What was seen
-------------

With the sweeps complete, the ``pi`` bench's analysis of its own runs (schematic, runs fix5.pi.tt,
.ss and .ff, the sweep decks rerun with the source held at its end as the bench now does) gave DNL
-0.27, -0.26 and -0.30 LSB and INL 5.3, 6.8 and 5.8 LSB at tt, ss and ff, and then stopped on its
check that every hold has settled to 0.5 % of a DAC step ("boundary run 3: hold 'boundary_level'
left 2079.56 % of the step unsettled" at tt). At tt the couplers' cycle-mean level still moved
0.37 to 0.42 mV a cycle at the end of the first hold (5 ns), the ring phase 0.2 to 0.3 LSB a
cycle, and 0.1 to 0.3 mV a cycle in the later holds.

Cause
-----

After reset the ramp pairs restart about 21 ps after the mean crossing (the enable passes an
and-or gate and an inverter, the clock one gate), so each pair starts about 8 % of its swing off
centre. The only path that recentres the pair is its common-mode resistors, 20 kohm on 200 fF, so
the offset and, through the couplers, the comparator inputs' mean drift with a 3 to 4 ns time
constant. 0.5 % of a step is 11 uV, about eight time constants from a 25 mV start. The check's
extrapolation (a geometric fit over the few cycles of a hold) also gives numbers like 2079 % where
the drift is nearly linear, so the printed residual overstates it; the level movement above is read
directly from the cycle means.

Status
------

Open (signoff/pending, ``pi_dnl``, ``pi_inl``, ``pi-settling``). A restart whose first segment is
timed by the clock itself (the request and the quarter-period clock in the steering gates' own
stacks) would cut the offset to a few per cent, and a faster differential path for the pair would
shorten the recovery; neither is built. The check is kept as it is.

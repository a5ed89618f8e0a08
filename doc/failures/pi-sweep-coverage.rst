Composite sweep short of the top taps
=====================================

What was seen
-------------

The first ``pi`` bench runs to reach the composite sweeps (schematic, runs fix2.pi.tt and
fix2.pi.ff) stopped there: "quadrant 0: the sweep covers 0.2751 to 0.4044 V, not the taps' 0.2817
to 0.4183 V" at tt, and 0.2884 to 0.4304 V against 0.2959 to 0.4392 V at ff.

Cause
-----

The source runs past each end by the sweep rate times the couplers' lag, and the lag was taken from
the geometric fit of the one-code steps in the boundary decks, 0.25 ns. During the sweep at tt the
couplers' cycle mean trailed the DAC node by 25 mV at 56 mV/ns, a lag of 0.45 ns, so the rising
sweep turned 14 mV below the top tap.

At ss (run fix3.pi.ss, with 16 codes past each end as a first fix) the fitted time constant was
several ns, the source ran from -1.5 to 2.2 V, and the ring lost lock in the sweep.

Fix
---

The time constant fitted to the boundary decks' one-code steps includes the DAC buffer's feedback
lead, which the sweep decks do not have (their source drives ``dac`` through the DAC's output
resistance). The source now runs past each end by the rate times a fixed bound on the couplers' own
lag, 0.6 ns (R_dc times C_series is 0.45 ns at tt and 0.6 ns with the slow passives), with 8 codes
beyond each end as before. The bench still stops if a sweep misses a tap.

In the next runs (fix4.pi.tt, .ss and .ff) the sweeps still fell short: the rising part was cut at
the source's turn, while the couplers' level went on rising for about 0.45 ns (at tt it reached
0.4325 V at 6.47 ns, against 0.4141 V at the turn), and at ff the ring started after the source had
begun to rise, so the lowest taps were missed. The two parts are now split where the level is
highest, and the sweep starts at 4 ns, about a nanosecond after the ring starts.

Ring not released at the end tap of an odd quadrant
===================================================

What was seen
-------------

In the ``pi`` bench at tt and ff (schematic, CI run of this revision), the direct boundary decks that
start at code 127 or 255 (quadrants 1 and 3, tap 63, comparators on the falling ramp segment) never
toggled ph0 in 9.5 ns, while those that start at codes 63 and 191 (tap 0, rising segment) locked
about 3.1 ns after reset. The lane, whose codes lie in quadrant 0, was not affected.

The deck holds idle low from time zero and releases rst at 1 ns. At code 127 and tt, ``dac`` sat at
its tap level (0.418 V) from 2 ns on, but the cycle mean of every comparator input x was 0.45 V at
4 ns and 0.44 V at 6 ns, and its swing was 0.17 to 0.21 V peak to peak against 0.32 V at 9 ns. The
lowest point of x then stays at or above the comparator threshold (about 0.35 V), so no falling-segment
crossing occurs, no ph0-path pulse comes, and the ring, which is released only by such a pulse, stays
stopped.

Cause
-----

Three causes, found in copies of the bench's code-127 deck at tt with more nodes saved:

- The restart came at an arbitrary point of each ramp's segment. After a stop both ramps of a pair
  sit at their mean; restarted at the start of a charging segment a ramp climbs a whole swing from
  the mean, so the pair ran half a swing off centre and came back only through the common-mode
  resistors (about 3 ns). The ramp_stop edge came shortly after a clk_i edge, which suited the I
  pair and put the Q pair, which odd quadrants use for ph0, half a swing off.
- The held ramps floated: the DAC output settling during reset moved x, and through the series
  capacitors the held ramps, by up to 70 mV.
- ``ramp_bias`` started 30 mV high, because the transistors' charge is not loaded by ``.ic``
  (doc/failures/bench-start-levels.rst), and the bias loop took several ns to recover, so the swing
  was 20 to 30 % short.

Fix
---

``pi_ramp`` takes its stop and restart at the rising edge of the clock a quarter period after its own
(clk_q for the I pair, clk_ib for the Q pair), where a running ramp passes its mean; the restart
edge reaches the steering gates one gate after that clock (an and-or gate of the latched request and
the clock itself), so the restart is within about 15 ps of the mean crossing. In idle both ramps are
tied to cm, and the source and sink run on into cm through switches of the steering switches' size,
so cm settles where sink and source match, as it does running, and ``src`` and ``ramp_bias`` keep
their levels. The benches hold the slow loops' nodes at their start levels until 0.3 ns.

In the debug deck the first charging segment after the restart reached 0.448 V from 0.321 V
(0.154 V is a full quarter period) and the pair was within 10 mV of its running levels after two
cycles. In the pi bench rerun at tt and ff (schematic) the code-127 deck started the ring at 2.97 ns
(tt) and 2.94 ns (ff) and every boundary deck started at tt, ss and ff.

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

After the stop the ramps restart from their held mean, and their swing grows with the common-mode
loop's time constant of about 10 ns (doc/failures/pi_ramp-common-mode-settling.rst). Until it has
grown, the end taps lie outside the ramp's reach at x. The x mean also stays about 30 mV above the tap
level during that time. Both are worst at the extreme taps, and tap 63 on the falling segment is where
the threshold is missed.

Fix
---

Not fixed in this revision. Candidates are a ramp hold level equal to the running mean with the
common-mode loop kept active through idle, so that the full swing returns at once, or a release that
does not wait for a ph0-path pulse at an end tap. Until then the ``pi`` bench stops at the boundary
decks (signoff/pending, ``pi-odd-quadrant-start``).

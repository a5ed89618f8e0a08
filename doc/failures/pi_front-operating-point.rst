Front end operating point
=========================

What was seen
-------------

Every block of the front end finds its operating point alone, but the deck with bias,
both ramps, the DAC, the threshold loop, the comparators and the pulse generators did
not. In ``benches/dev/pi_front.sp`` at tt, ngspice failed gmin stepping, source stepping
and the transient operating point, with a singular matrix reported inside the DAC's
select devices.

Cause
-----

The failure was not traced to one node. Dropping any one of the DAC, the threshold loop,
the comparator or a ramp generator let the operating point converge, so it is a
convergence limit of the whole set rather than a floating node. The operating point would
also be of little use, since with the clocks held the switched-capacitor bias draws no
current and the ramp nodes sit at the rails.

Fix
---

The deck starts each transient with ``uic``. A first 16 ns run at code 32 gives the
supplies, the bias and threshold loop nodes, the ramp, common-mode, source, sink, dac and
x nodes their steady values at the clock phase of time zero, and every later run starts
from those. The nodes left at zero still kick the ramp bias by about 11 mV in the first
picoseconds, and it recovers with about 4 ns, so at tt the pulse times still move by 1.2
to 1.6 ps over the last seven of 27 cycles. A deck that starts the bias and threshold
loops from zero needs tens of nanoseconds, because they slew at about 5 mV/ns and
2.5 mV/ns.

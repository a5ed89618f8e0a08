Pulse lost or cut at a quadrant boundary
========================================

What was seen
-------------

The quadrant register now changes the selects and the comparator polarity from a ring
tap, and each injection path passes a pulse only inside its own node's quarter period
(between the two phases before the node, ph180 and ph270 for inj0).
benches/dev/interpolator_boundary.sp at tt (code 63 to 64 at 5 ns and back at 6.5 ns,
band 0, schematic) counted the pulses on each path in every ring cycle. No extra pulse
reached the ring in any attempt, but every attempt lost, cut or moved one pulse:

.. list-table::
   :header-rows: 1

   * - Register clock and polarity path
     - Polarity change after ph0
     - 63 to 64
     - 64 to 63
   * - 45 degree tap, enables gated with run, two inverters
     - 96 ps
     - inj2 lost
     - inj2 27 ps late
   * - 45 degree tap on the slave directly, one inverter
     - 76 ps
     - inj2 cut to 25 ps, 18 ps late
     - inj2 lost
   * - ph0, enables gated with run, one inverter
     - 46 ps
     - inj1 cut to 26 ps
     - inj1 stretched to 50 ps, inj2 lost
   * - ph0, enables gated with run, two inverters (kept)
     - 57 ps (rise), 73 ps (fall)
     - inj1 cut to 23 ps
     - inj1 stretched to 48 ps, inj2 lost

The ring phase stepped by +7.7 ps and -8.9 ps across the boundary and settled within
two cycles each time. At ss, where the pulses are 52 ps wide, the kept version cut inj1
to 45 ps and inj2 to 29 ps (38 ps late) on the way up, and delivered inj2 48 ps late on
the way down.

Cause
-----

All four comparators share the polarity line, and every comparator output that rises when
the polarity changes makes a pulse. The change must come after the last pulse has left
its comparator (about 38 ps at tt), at least the pulse generator's re-arm time (about
25 ps) before the next comparator crosses, and late enough that the pulses it makes arrive
after the last node's window has closed. With pulses 83 ps apart this leaves an interval of
about 10 ps at tt, narrower than the spread between the rising and falling polarity edges,
and none at ss, where the pulses are wider. The selects, which must change after the last
pulse has passed and before the extra pulses arrive, add a second interval of the same
size.

Status
------

Open. The windows keep the extra pulses out of the ring, but the limit of no lost pulse
is not met. It
needs either pulses of about 20 ps from pi_pulse, which would widen the interval to about
40 ps, or a polarity input for each comparator, so that each one changes while its own
output is high and makes no extra pulse.

Rerun on the revision with the buffered restart latches, the common-mode loop of
pi-hold-settling.rst and the 5-fin comparator inverter: ``benches/dev/interpolator_boundary.sp``
at tt (band 0, ``ramp_start`` 0.4384 V and ``vth_start`` 0.3414 V from the pi bench's start
point, schematic) cut inj1 to 21 ps and inj2 to 23 ps at 63 to 64 and, on the way back,
stretched inj1 to 44 ps and lost inj2, as before. At 127 to 128 the same deck lost every
injection pulse after the step and the ring ran free; this deck starts its loops from ``.ic``
alone, without the benches' forced start levels (bench-start-levels.rst), so its ramps are short
of their swing for the first nanoseconds, and the run does not show whether the interpolator
itself loses lock there. The ``pi`` bench now counts the pulses on inj0 to inj3 in every ring cycle
from the one before each of its four boundaries to three after, and prints the pulses lost and
doubled and the narrowest and widest pulse against the path's usual width; in a copy of its deck at
191/192 (tt) no pulse was lost or doubled, and inj1 was cut to 0.58 of its width. The figures of
the bench's own runs are in the datasheet (Interpolator).

Interpolator under mismatch: span and lock
==========================================

What was seen
-------------

``make mismatch`` was run once at tt on this design (run mm/tt1, schematic, with the ``pi_dac``
buffer of four times the stacked fins and the four-unit ring reference, and with the settling fit
before its last change, which judged the step hold over all its cycles). Every interpolator device
carried its own threshold shift (delvtrand, 15 mV sigma for one fin, 9.3 to 9.7 mV rms over the
932 devices of a seed).

.. list-table::
   :header-rows: 1

   * - Seed
     - Band 0 free-running
     - Boundary steps 63/64, 127/128, 191/192, 255/0
     - DNL, INL
   * - none
     - 2.94 GHz
     - (``pi`` bench, run pi/tt2: +7.7 LSB at every boundary)
     -
   * - 1
     - 3.05 GHz
     - +14.7, +15.3, +13.4, +14.9 LSB
     - -0.39, 9.36 LSB
   * - 2
     - 3.40 GHz
     - lock lost in a boundary deck (the ring phase jumped 61.3 ps in one cycle at 10.88 ns, six
       cycles after the quadrant changed)
     - none
   * - 3
     - 3.21 GHz
     - +8.2, +5.9, +10.9, +6.0 LSB
     - -0.29, 6.56 LSB

The DAC's offset sigma over 30 seeds of DC runs was 0.94 mV, against 5.1 mV for the previous buffer,
so the even and odd boundaries of a seed now differ by a few LSB (seed 3) instead of about 9 (seed 1
of the previous run). Seeds 1 and 3 also stopped on the step hold's settling check (0.58 and 0.42 LSB),
which judged the hold from the cycle after the step, while the step was still moving.

Cause
-----

Seed 1 moves all four boundaries together by about +7 LSB, so its quadrant span is about 11 %
short: a gain error of the ramps against the DAC, not an offset, which would alternate between
even and odd boundaries. The DAC step of seed 1 is the nominal one (2.087 mV), so the ramps' slope
has moved. Which devices set it was not traced; the switched-capacitor loop of ``pi_bias`` (4-fin
input pair, 2-fin mirror) and the ramp sources that copy ``ramp_bias`` are the candidates. The
span is held open loop, and a span loop (``pi-span-loop``) would cancel this error.

Seed 2's ring runs 15.5 % fast, inside the lock range measured on the ring alone (-34.8 to +36.6 %
at tt, doc/failures/pi_ring-lock-range.rst), and still lost lock after a boundary crossing. The
ring's ph0 comes earlier on a fast ring, so the injection windows of ``pi_quadrant``, which open
between ring phases, may cut the pulses after the rotation. This was not simulated.

Fix
---

Not fixed in that run. The step hold is now judged over its last 9 cycles. ``pi_dnl_mismatch`` and
``pi_inl_mismatch`` stayed on signoff/pending with these figures.

Lock of seed 2, traced
----------------------

A copy of seed 2's deck at boundary 63/64 with the ring phases, the four pulse paths before and after
their windows and the selects saved (run lock2, tt, schematic, the netlist of run mm/tt1) showed the
mode. Each path passes its pulse only inside its node's quarter period, which for ``inj0`` ends at
the rise of ph0. A ring running 13 % fast is held back by every pulse, so in lock each pulse sat
about 48 ps before the end of its window. The boundary moved the pulses about 16 ps later (the seed's
step of +12 LSB) and the ring advanced a little more in the cycle of the change, so at 9.25 ns the
pulse on ``inj1`` came 6 ps after its window closed, and from then on every pulse fell outside its
window. The ring ran free at 3.5 GHz for five cycles until its windows came round to the pulses
again, about a full period later, which is a slip of four UI at the serialiser. The same happened at
127/128 in a deck that walked one seed through all four boundaries (run walk/s2), so the lock range
measured on the ring alone (-34.8 to +36.6 %) does not hold with the windows in place near a
boundary; seed 3, 7 % fast, crossed every boundary.

The ring's bands were 7, 7.5, 8.5 and 9 units of stage current, all at or above the input clock at
tt (2.94 to 3.49 GHz), so a fast seed had no slower band to take. They are now 6, 7, 8 and 9 units:
2.68, 3.01, 3.30 and 3.57 GHz at tt, 2.49, 2.73, 2.93 and 3.11 GHz at ss and 2.45, 2.79, 3.10 and
3.41 GHz at ff (runs band/tt, band/ss and band/ff, the ring's band deck with the new legs, schematic),
so the band nearest the input clock is within about 6 % of it over a speed shift of 15 % either way.
Seed 2 then took band 0 at 3.07 GHz and crossed all four boundaries, stepping +11.6, +12.1, +12.4
and +11.4 LSB (run walk/s2b, tt, schematic, with ``Ccomp`` of ``pi_bias`` still at 1 pF). The windows
themselves are unchanged.

The bench's decks
-----------------

To bring the bench's cost down, a deck that walked one seed through all four boundaries, 16 codes a
cycle between them and 12 cycles held before each, was tried (runs walk/s2 and walk/s2b). It cost
955 CPU s a seed against 1392 s for four decks, and its boundary steps agreed with the four decks'
within 0.03 LSB (run walk/s2c), but after each walk the ring phase kept drifting by 0.01 to 0.035
LSB a cycle, so the settling check read up to 0.32 LSB still to move at the code before a boundary.
The bench therefore keeps one deck a boundary, the ``pi`` bench's boundary deck without its one-code
step (11.8 ns instead of 15.8 ns), and runs two seeds side by side.


In the clean-clone CI run of commit 3eae330 (tt, schematic) every seed kept lock through all four
boundaries: seed 1 on band 1 at 3.09 GHz stepped +14.7, +15.5, +13.4 and +14.8 LSB (DNL -0.36, INL
9.34 LSB), seed 2 on band 0 at 3.11 GHz +11.6, +12.2, +12.4 and +11.3 LSB (-0.33, 7.61 LSB) and
seed 3 on band 0 at 2.90 GHz +8.0, +5.8, +10.9 and +6.0 LSB (-0.26, 6.51 LSB). ``pi_dnl_mismatch``
is met. ``pi_inl_mismatch`` stays on signoff/pending with 9.34 LSB: seed 1's span is still about
11 % short, the common ramp-current error of ``pi_bias`` (Common ramp current under mismatch).

With the four-unit feed of ``pi_bias`` (Common ramp current under mismatch, section A four-unit
feed) seed 1's steps came to +10.0 to +11.9 LSB and its INL to 7.50 LSB, and ``pi_inl_mismatch`` is
met (figures in the datasheet, Interpolator).

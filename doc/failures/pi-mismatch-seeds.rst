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

Not fixed. The step hold is now judged over its last 9 cycles. ``pi_dnl_mismatch`` and
``pi_inl_mismatch`` stay on signoff/pending with these figures.

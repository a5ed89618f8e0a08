DAC step settling
=================

What was seen
-------------

The first ``pi_dac`` drove ``dac`` straight from the selected string tap through two
transmission gates. Its output resistance of about 3.3 kohm charged the four series
capacitors with a 3.1 ns time constant, so a one-code step took about 48 input cycles to
settle to 0.5% at the comparator inputs, against 10 cycles (3.33 ns) wanted.

The first buffered version had a tree of single-device switches into a two-stage Miller
amplifier (lvt output device at 160 uA, 30 fF Miller capacitor, 100 fF on ``dac``). In
``benches/dev/pi_dac_step.sp``, the worst of six one-code steps reached 0.5% at x0 after
2.89 ns at tt, 4.78 ns at ss and 1.88 ns at ff (schematic). At ss the step from code 31 to
32 still had 3.9% of a step left after 10 cycles.

Cause
-----

At ss the coupler alone (2.64 kohm and 231 fF, 0.61 ns) needs 3.2 ns to settle to 0.5%,
which leaves the DAC about 0.1 ns. The amplifier was also slow at ss, where its bias
current falls by about a quarter. Between codes 31 and 32 both half switches change state
on the same gate (``code5_b``), so their channel and overlap charge adds on ``select``.
That put -40 mV on the buffer input, which reached x0 as an error of five steps.

Fix
---

Three changes were needed:

- The output stage runs at 340 uA and the first stage at 77 uA (tt), with a 10 fF Miller
  capacitor and 50 fF on ``dac``.
- A lead in the feedback path (``Rlead_top``, ``Rlead_bottom`` and the lead capacitors)
  puts a zero at 0.40 ns at tt, near R_dc C_series of the coupler, and a pole at 0.16 ns.
  A step overshoots at ``dac`` for about 0.16 ns, and x settles faster than the coupler
  alone would allow. The network is built from the same passives as the coupler, so it
  follows res_scale and cap_scale. The zero lies between the 2.2 kohm coupler (0.46 ns)
  and the 1.6 kohm value (0.34 ns) that the coupler is expected to take. A zero matched to
  2.2 kohm gave 2.02 ns at ss with that coupler, but 2.96 ns with 1.6 kohm, because the
  overshoot then leaves a tail.
- A dummy switch on ``select``, gated by ``code5``, takes back the charge that the half
  switches put there.

The output impedance at ``dac``, the couplers attached, and the settling of a one-code
step at x0 to 0.5% are given below. The step figure is the worst of seven steps (codes 31
to 32 and back, 0 to 1, 63 to 62, 15 to 16, 48 to 47, and 31 to 32 with ``code5`` 20 ps
late). The impedance comes from ``benches/dev/pi_dac_levels.sp``, the steps from
``benches/dev/pi_dac_step.sp`` and, with R_dc at 1.6 kohm,
``benches/dev/pi_dac_step_low_r.sp`` (all schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Output impedance at 1 MHz (ohm)
     - Output impedance at 350 MHz (ohm)
     - Settling, R_dc 2.2 kohm (ns)
     - Settling, R_dc 1.6 kohm (ns)
   * - tt
     - 11.6 to 14.5
     - 24 to 30
     - 2.06
     - 1.88
   * - ss
     - 23 to 32
     - 60 to 76
     - 2.68
     - 2.28
   * - ff
     - 8.3 to 9.9
     - 13 to 15
     - 1.54
     - 1.43
   * - ss devices at 0 C
     - 12 to 15
     - 39 to 48
     - 2.62
     - not run
   * - ff devices at 105 C and 0.665 V
     - 16 to 22
     - 25 to 33
     - 1.62
     - not run
   * - ss devices, res_scale 0.8, cap_scale 0.9
     - 20 to 34
     - 36 to 55
     - 1.74
     - not run
   * - ff devices, res_scale 1.2, cap_scale 1.1
     - 9.7 to 10.9
     - 22 to 25
     - 2.48
     - not run

The ramp ends of the couplers are held at half the supply in these decks, so the return of
the ramp nodes to their mean is not part of these figures.

Runs with uic
-------------

A run with ``uic`` that sets ``dac``, x and the ramp nodes but none of the DAC's own nodes
starts the amplifier from zero. The lead capacitor is split between the rails so that it
starts near mid-rail. x0 then moves by up to 23 steps and is within 0.5% of a step
after 3.2 ns at tt, 4.3 ns at ss and 2.3 ns at ff
(``benches/dev/pi_dac_start.sp``, schematic). The start point of the interpolator decks
could also set ``select``, ``first``, ``mirror``, ``tail``, ``bias``, ``lead`` and
``lead_cap``, which has not been tried.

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
step at x0 to 0.5% are given below for the present buffer (section Wide input pair). The
step figure is the worst of seven steps (codes 31 to 32 and back, 0 to 1, 63 to 62, 15 to
16, 48 to 47, and 31 to 32 with ``code5`` 20 ps late). The impedance comes from
``benches/dev/pi_dac_levels.sp``, the steps from ``benches/dev/pi_dac_step.sp`` with
``pi_coupler`` (R_dc 1.8 kohm) and ``benches/dev/pi_dac_step_low_r.sp`` with R_dc at 1.6
kohm (all schematic). One input cycle is 0.333 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output impedance at 1 MHz (ohm)
     - Output impedance at 350 MHz (ohm)
     - Settling, R_dc 1.8 kohm (ns)
     - Settling, R_dc 1.6 kohm (ns)
   * - tt
     - 4.0 to 6.5
     - 39 to 54
     - 2.33
     - 2.45
   * - ss
     - 9.0 to 23
     - 87 to 132
     - 3.09
     - 3.20
   * - ff
     - 2.8 to 3.9
     - 20 to 29
     - 1.77
     - 1.83
   * - ss devices at 0 C
     - 4.3 to 6.6
     - 60 to 80
     - 3.03
     - not run
   * - ff devices at 105 C and 0.665 V
     - 6.2 to 18
     - 35 to 62
     - 1.94
     - not run
   * - ss devices, res_scale 0.8, cap_scale 0.9
     - 7.8 to 37
     - 56 to 123
     - 2.54
     - not run
   * - ff devices, res_scale 1.2, cap_scale 1.1
     - 3.3 to 4.2
     - 34 to 45
     - 2.56
     - not run

The ramp ends of the couplers are held at half the supply in these decks, so the return of
the ramp nodes to their mean is not part of these figures.

Wide input pair
---------------

The buffer's input pair grew from 32 to 512 fins a side to bring its offset sigma under
mismatch to about 1.2 mV (DAC buffer offset, section Mismatch). As one 512-fin lvt device a
side, with the 2-fin tap tree and the 10 fF Miller capacitor, the worst step took 5.3 ns at
ss and 3.5 ns at tt (``benches/dev/pi_dac_step.sp``, schematic). The 11 fF of gate on
``select`` is charged through the string and six series switches, 40 to 55 kohm at ss, and the pair couples the
overshoot of ``lead`` onto ``select`` through the tail. A code change also dumps the charge of
the tree's stale nodes onto ``select``, and x0 then follows the disturbance of ``dac``
through the coupler's own time constant. Runs of the same deck with the input pair widened
on one side only showed that the ``select`` side alone sets the slow settling. The stacked
mirror load alone left the steps as fast as before.

Three changes bring the worst step back under 10 cycles:

- The tap switches and the half switch dummy have 4 fins instead of 2, which halves the
  tree's resistance. 8 and 16 fins did no better, because the tree's charge on a code
  change grows with them.
- A 10 fF capacitor (``Cselect``) holds ``select`` against the tree's kick and the coupling
  from the tail.
- The Miller capacitor is 5 fF instead of 10 fF. With an ideal step on ``select`` through
  15 kohm the buffer settled in 2.29 ns at ss with 10 fF and in 1.50 ns with 5 fF, against
  1.57 ns for the first buffer.

Each input is a stack of two 256-fin devices rather than one 512-fin device, which keeps
the gate-drain capacitance to ``first`` at half. At ss, with 8-fin switches and the 5 fF
Miller capacitor, the single lvt device gave 3.77 ns and the slvt stack 3.13 ns.

The higher gain of the stacked mirror lowers the output impedance at 1 MHz to about a third
of the first buffer's (11.6 to 14.5 ohm at tt), while at 350 MHz it is 1.5 to 2 times the
first buffer's (24 to 30 ohm at tt). The two crossed temperature corners in the table
ran the decks on a copy of the corner's header with the temperature and supply changed.

The first buffer settled in 1.62 ns at tt, 1.97 ns at ss and 1.22 ns at ff in
``benches/dev/pi_dac_step.sp`` (schematic), so the steps are now 0.5 to 1.1 ns slower. The
settling at ss, 9.3 cycles with ``pi_coupler`` and 9.6 cycles with R_dc at 1.6 kohm, leaves
little margin against the 10 cycles. The error crosses zero once or twice before it stays
within 0.5 %, as it did in the first buffer, with a peak of 1.0 to 3.3 steps. The whole
interpolator has not been run with this buffer, and its ss step took 10.8 cycles with the
first buffer.

Runs with uic
-------------

A run with ``uic`` that sets ``dac``, x and the ramp nodes but none of the DAC's own nodes
starts the amplifier from zero. The lead capacitor is split between the rails so that it
starts near mid-rail. x0 then moves by up to 23 steps and is within 0.5% of a step
after 3.2 ns at tt, 4.3 ns at ss and 2.3 ns at ff
(``benches/dev/pi_dac_start.sp``, schematic). The start point of the interpolator decks
could also set ``select``, ``first``, ``mirror``, ``tail``, ``bias``, ``lead`` and
``lead_cap``, which has not been tried.

These figures are from the first buffer. With the present one, x0 moves by up to 80 steps
and is within 0.5% of a step after 3.64 ns at tt, 5.43 ns at ss and 2.55 ns at ff (same
deck, schematic). A start point that sets the DAC's own nodes would also have to set the
stack nodes ``mirror_stack1`` to ``mirror_stack3``, ``first_stack1`` to ``first_stack3``,
``mirror_input`` and ``first_input``.

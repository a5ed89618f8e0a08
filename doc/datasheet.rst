emmwritepath datasheet
======================

emmwritepath is the write path of one DQ bit of an LPDDR-style DRAM interface at 12 Gb/s on ASAP7 at 0.7 V ±5%, 0 to 105 °C. A DC-modulated ramp phase interpolator, after "An 8b 6-12GHz 0.18mW/GHz DC Modulated Ramp-Based Phase Interpolator in 65nm CMOS Process" (ISSCC, paper 7.9), sets the phase of the quarter-rate serialiser clocks from the 3 GHz quadrature input clocks, 256 codes over 360°. The serialiser is 8:1 CMOS, and the driver is a segmented source-series-terminated design with ZQ-coded legs and one post-cursor FFE tap. Every figure here is from the schematic (pre-layout) unless it says otherwise. ASAP7 has no layout step for analog blocks in this project, so no figure comes from an extracted layout.

Operation
---------

The logic writes 8-bit words on each rising edge of ``clk_div2`` (1.5 GHz, the interpolated ``ph0`` divided by two) into its output registers. ``ser2to1`` turns them into four 3 Gb/s streams, and ``ser4to1`` retimes these onto the four ring phases and sends 12 Gb/s. Bit d0 of a word leaves the 4:1 stage in the ninth UI after the ``ph0`` edge that launched it, and d1 to d7 follow in order. A second 4:1 stage with its select phases rotated by 90° gives the post-cursor stream, which drives k of the twelve driver slices inverted.

The interpolator's 8-bit code is split into a quadrant (code[7:6]) and a DAC tap. The tap is 63 - code[5:0] in even quadrants and code[5:0] in odd ones, so the tap does not change across a quadrant boundary, and the phase of ``ph0`` moves later as the code rises. The quadrant reaches ``quad1 quad0`` Gray-coded (quadrants 0 to 3 as 00, 01, 11, 10), so every boundary changes exactly one bit. ``pi_quadrant`` samples both bits on ``ph0``, which is not in step with the logic's clock, and with a binary code a skew between two changing bits could select a third quadrant for one ring cycle.

Ports of the blocks
-------------------

Every block ends its port list with ``vdd vss``. Static controls are CMOS levels.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Notes
   * - ``interpolator``
     - clk_i clk_q clk_ib clk_qb tap0..tap5 quad0 quad1 band0 band1 idle rst ph0 ph90 ph180 ph270 fault
     - ``pi_dac`` and ``interpolator_core``; rst high holds the ring stopped with ph0 low and ph180 high; fault is latched high after a wrong-polarity lock until rst
   * - ``interpolator_core``
     - clk_i clk_q clk_ib clk_qb dac quad0 quad1 band0 band1 idle rst ph0 ph90 ph180 ph270 fault
     - every ``pi_*`` block but the DAC, whose level arrives on dac; the ``pi`` bench drives dac from a source
   * - ``clock_divider``
     - ph0 rst clk_div2
     - rst forces clk_div2 low while the ring is stopped; the state holds while ph0 is static
   * - ``ser2to1``
     - d0..d7 clk_div2 s0..s3
     - s_k carries d_k while clk_div2 is low and d_k+4 while it is high
   * - ``ser4to1``
     - s0..s3 ph0 ph90 ph180 ph270 rotate out
     - rotate high sends each bit one UI later (post-cursor)
   * - ``driver_slice``
     - main post sel en zq_pu0..zq_pu6 zq_pd0..zq_pd6 pad
     - sel high drives from the inverted post stream; en low pulls the pad low
   * - ``pad``
     - pad vss
     - 150 fF of pad and ESD
   * - ``channel``
     - a1_near v_near a2_near a1_far v_far a2_far vss
     - victim between two aggressors
   * - ``channel_line``
     - near far vss
     - uncoupled line for DQS_t and DQS_c
   * - ``dqs_receiver``
     - dqs_t dqs_c clk_rise clk_fall
     - PMOS input, common mode about 0.19 V
   * - ``sampler``
     - dq vref clk q qb
     - StrongARM with SR latch, PMOS input, decides on the rising edge of clk

Channel
-------

The channel is the project's own model: a coupled three-line RLGC ladder with skin and dielectric branches behind a lossless line for the bulk delay.

.. list-table::
   :header-rows: 1

   * - Figure (``python3 -m writepath.channel figures``)
     - tt
     - ss
     - ff
   * - insertion loss at 6 GHz
     - 7.06 dB
     - 7.04 dB
     - 7.13 dB
   * - FEXT from each aggressor at 6 GHz
     - -30.3 dB
     - -30.6 dB
     - -29.7 dB
   * - Z0 at 6 GHz
     - 40.0 ohm
     - 39.5 ohm
     - 39.0 ohm
   * - group delay at 6 GHz
     - 300.6 ps
     - 317.8 ps
     - 282.0 ps

.. image:: channel_loss.png

Interpolator
------------

922 devices (``pi_dac`` 147, four ramps in two pairs, four comparators and pulse generators, ``pi_quadrant`` 338, ``pi_ring`` 130). The DAC's 64 taps span 0.188 VDD about half the supply. Each ramp pair stops and restarts at the clock a quarter period after its own, where a running ramp passes its mean, and sits at its common-mode level in idle with its source and sink running into that node. The pair's common mode reaches the sink's gate through 27 fF from each ramp, so the common-mode loop settles in about a nanosecond without ringing, and the sink's cascode takes its gate from the pair's mean through 2 x 100 kohm on 0.5 pF (doc/failures/pi-hold-settling.rst). Each comparator's falling-input path has a 5-fin inverter, so a rising and a falling input at 2 mV/ps come out within 1.4 ps of each other at tt, ss and ff (``benches/dev/pi_comparator_delay.sp``, schematic: -0.62, +1.38 and -1.08 ps). Figures from the ``pi`` bench in the clean-clone CI run of this revision, schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - direct boundary steps 63/64, 127/128, 191/192, 255/0 (LSB)
     - +7.42, +7.86, +7.47, +7.88
     - +12.39, +9.82, +12.42, +9.86
     - +5.84, +6.84, +5.99, +6.97
   * - DNL, least (LSB), composite with direct boundaries
     - -0.27
     - -0.28
     - -0.29
   * - INL, largest magnitude (LSB)
     - 5.34
     - 6.87
     - 5.84
   * - composite against direct phase at the boundary codes
     - 1.10 ps
     - 0.94 ps
     - 1.47 ps
   * - largest transient phase error while a boundary is crossed
     - 0.23 ps
     - 1.28 ps
     - 0.36 ps
   * - injection pulses lost, doubled at the four boundaries
     - 0, 0
     - 2, 0
     - 0, 0
   * - narrowest, widest pulse there against the path's usual width
     - 0.57, 1.62
     - 0.81, 1.06
     - 0.53, 1.01
   * - cycles for a one-code step to settle to 0.5 % (aim 10)
     - 6.8
     - 10.8
     - 4.6
   * - largest hold residual by the bench's check (limit 0.5 %)
     - 2.49 %
     - 4.10 %
     - 0.48 %
   * - DAC step, output resistance
     - 2.09 mV, 12.9 ohm
     - 1.99 mV, 27.0 ohm
     - 2.19 mV, 9.0 ohm
   * - ring band used (measured in the run)
     - 0
     - 2
     - 1
   * - bench CPU time
     - 54.3 min
     - 51.3 min
     - 56.7 min

The bench completes at ff, where ``signoff`` takes ``pi_dnl`` and ``pi_inl``. At tt and ss it prints the figures above and then stops on its own check that every hold has settled to 0.5 % of a DAC step: after a boundary crossing the couplers' level still moves by up to 0.4 uV a cycle (1.5 uV over the 6-cycle hold), which the check's geometric fit reads as a slow mode with more than 0.5 % of a step left (doc/failures/pi-hold-settling.rst), so both rows stay open in signoff/pending. At ss a one-code step takes up to 10.8 cycles, above the 10 aimed for, because the DAC output rings for about 4 cycles. The INL stretch row (3 LSB) is not met: the boundaries' steps of +5.8 to +12.4 LSB, which a span loop would narrow, give most of the INL.

Lane
----

The lane bench (doc/lane.rst) ran in the clean-clone CI run of this revision, schematic, FFE k = 1, both aggressors active.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - PRBS7 bit errors, bits compared
     - 0, 141
     - 0, 138
     - 0, 141
   * - eye height at the sampler input
     - 138.9 mV
     - 122.6 mV
     - 151.2 mV
   * - eye width at the sampler input
     - 0.760 UI
     - 0.742 UI
     - 0.763 UI
   * - energy, DQS at one eighth
     - 0.537 pJ/bit
     - 0.498 pJ/bit
     - 0.617 pJ/bit
   * - ZQ codes found (pull-up, pull-down)
     - 75, 78
     - 123, 121
     - 52, 55
   * - DQ code found (DQS at code 32)
     - 72
     - 75
     - 69
   * - aggressor phase after the victim
     - 0.6875 UI
     - 0.6875 UI
     - 0.6875 UI

.. image:: eye_tt.png

Held-code drift
---------------

``make drift`` (``signoff sim benches/long.toml drift``, outside CI for its CPU time) runs the DQ
path at codes 32 and 63 and the DQS path at code 32 through their serialisers and drivers, at 0 and
105 C and 0.665 and 0.735 V on each corner's devices and passives. Run on this revision outside CI
(runs drift9.tt, drift9.ss and drift9.ff), schematic:

.. list-table::
   :header-rows: 1

   * - Figure (limit 8 ps)
     - tt
     - ss
     - ff
   * - skew drift at code 32 (mid-quadrant)
     - 0.02 ps
     - 0.05 ps
     - 0.02 ps
   * - skew drift at code 63 (next to a boundary)
     - 2.23 ps
     - 2.23 ps
     - 2.93 ps
   * - largest movement of the skew between the two halves of the window, code 63
     - 0.21 ps
     - 0.06 ps
     - 0.10 ps
   * - bench CPU time
     - 32 min
     - 38 min
     - 41 min

The previous revision gave 2.35, 2.34 and 2.96 ps at code 63 with up to 0.63 ps of movement within the window. The row ``skew_drift`` stays on signoff/pending because the bench is not in CI.

Idle
----

Idle stops the ramps and the ring and keeps the ZQ, FFE, band and interpolator codes. The bias loops and the DAC stay on. Idle is sampled by a divide-by-four of clk_i, which never stops. The ring stops first, on a ph0-path pulse with ph0 low and ph180 high, and ``ramp_stop`` stops the ramps one divided cycle later, so no pulse is missing while the ring still runs. On exit the ramps restart one divided cycle before ``run`` releases the ring. ``run`` is retimed on whichever of I, Q, Ib and Qb lands farthest from the ph0-path pulse, chosen from the quadrant bits and the upper half of the DAC level. ``clock_divider`` holds its state while the ring is stopped, so ``clk_div2`` returns at its old phase.

Each ramp pair takes ``ramp_stop`` at the clock a quarter period after its own, and in idle its ramps sit at the pair's common-mode level while the source and sink run on into that node, so the bias loop and the ramps' levels do not move across idle.

.. list-table::
   :header-rows: 1

   * - Figure (``idle`` bench, clean-clone CI run of this revision, schematic)
     - tt
     - ss
     - ff
   * - phase error 15 ns after exit, short idle (limit 3 ps)
     - 0.003 ps
     - 0.020 ps
     - 0.011 ps
   * - phase error 15 ns after exit, long idle (start from idle)
     - 0.002 ps
     - 0.005 ps
     - 0.002 ps
   * - ``clk_div2`` slip after exit
     - 0.00002 UI
     - 0.00028 UI
     - 0.00012 UI
   * - least retiming margin of stop and release (two codes with the least)
     - 54.1 ps
     - 58.0 ps
     - 44.9 ps
   * - codes run
     - 64, 192
     - 63, 191
     - 64, 192

The retiming margin is below the ~100 ps aimed for in the plan; the phase error is the row ``idle_exit``, met at every corner. The short idle's phase error fell from 0.38 to 0.51 ps in the previous revision's CI run to the figures above once the ramp pair's common-mode loop stopped ringing after the restart (doc/failures/pi-hold-settling.rst).

Open items
----------

Every row of the specification that is not met yet, and every part not built yet, is listed with its reason in signoff/pending. The design failures met so far, with their causes and fixes, are in doc/failures/.

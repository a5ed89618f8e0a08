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

962 devices (``pi_bias`` 33, ``pi_dac`` 155, four ramps in two pairs, four comparators and pulse generators, ``pi_quadrant`` 340, ``pi_ring`` 130). The DAC's 64 taps span 0.188 VDD about half the supply, and its buffer's input pair and mirror are stacks of wide devices, so its offset under mismatch is 1.16 mV sigma at tt (``benches/dev/pi_dac_offset.sp``, each device's shift added in quadrature) and 0.94 mV over 30 seeds of DC runs in the ``mismatch`` bench. Each ramp pair stops and restarts one gate after the clock a quarter period after its own, where a running ramp passes its mean, and sits at its common-mode level in idle, tied there by 12-fin switches, with its source and sink running into that node. The pair's common mode reaches the sink's gate through 27 fF from each ramp, and the sink's cascode takes its gate from the pair's mean through 2 x 100 kohm on 0.5 pF (doc/failures/pi-hold-settling.rst). The feed of ``pi_bias`` is four units of a ramp source, its error amplifier's input pair and mirror are stacks of wide devices, and each clock phase drives its switches through two inverters, so the ramps' common current error under mismatch is about 2.9 % a sigma against 6.4 % with one unit (doc/failures/pi_bias-mismatch.rst). Its loop is compensated by 2 pF, which damps it at ff, where 1 pF let it ring with a period of about 9 ns. Each comparator's falling-input path has a 5-fin inverter, so a rising and a falling input at 2 mV/ps come out within 1.4 ps of each other at tt, ss and ff (``benches/dev/pi_comparator_delay.sp``, schematic: -0.62, +1.38 and -1.08 ps). The ring's reference in ``pi_bias`` is four units (80 uA), which holds the ring's speed sigma under mismatch to 6.8 % at tt and 9.8 % at ff (doc/failures/pi_ring-lock-range.rst). Its bands are 6, 7, 8 and 9 units of stage current, so the band nearest 3 GHz lies within about 6 % of it over a speed shift of 15 % either way: the CI run below measured 2.62, 2.95, 3.24 and 3.50 GHz at tt, 2.50, 2.74, 2.94 and 3.11 GHz at ss and 2.38, 2.71, 3.03 and 3.32 GHz at ff. A ring 13 % fast lost lock at a boundary with the earlier bands, because the injection windows of ``pi_quadrant`` close at the node's own edge (doc/failures/pi-mismatch-seeds.rst).

Figures from the ``pi`` bench in the clean-clone CI run of commit 87fa48a, schematic. DNL and INL are taken from one table, the composite sweeps with the directly stepped boundary codes spliced in.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - direct boundary steps 63/64, 127/128, 191/192, 255/0 (LSB)
     - +7.85, +8.11, +7.71, +7.87
     - +12.39, +9.68, +12.41, +9.63
     - +6.35, +6.90, +5.97, +6.71
   * - DNL, least (LSB)
     - -0.27
     - -0.28
     - -0.31
   * - INL, largest magnitude (LSB)
     - 5.51
     - 7.17
     - 5.94
   * - composite against direct phase at the boundary codes
     - 1.08 ps
     - 0.88 ps
     - 1.58 ps
   * - INL error of a table linear in the DAC level between the direct codes
     - 1.94 LSB
     - 1.39 LSB
     - 2.77 LSB
   * - largest transient phase error while a boundary is crossed
     - 0.21 ps
     - 1.36 ps
     - 0.55 ps
   * - injection pulses lost, doubled at the four boundaries
     - 1, 0
     - 1, 0
     - 2, 0
   * - ring phase still to move at the end of the least settled hold (bound 0.1 LSB)
     - 0.031 LSB
     - 0.053 LSB
     - 0.071 LSB
   * - one-code step settled to 0.5 % (cycles, counted on the couplers' level)
     - 7
     - 10
     - 6
   * - DAC step, output resistance
     - 2.09 mV, 4.9 ohm
     - 1.99 mV, 13.7 ohm
     - 2.19 mV, 3.2 ohm
   * - ring band used (measured in the run)
     - 1
     - 2
     - 2
   * - bench CPU time
     - 39.1 min
     - 38.4 min
     - 40.5 min

``pi_dnl`` and ``pi_inl`` are met at tt, ss and ff. The INL stretch row (3 LSB) is not met: the boundary steps of +6.0 to +12.4 LSB, which a span loop would narrow, give most of the INL. A one-code step settles within the 10 cycles aimed for at every corner, at ss on the last of them.

Under mismatch the ``mismatch`` bench (same CI run, tt, three fixed seeds with delvtrand on every interpolator device) gave:

.. list-table::
   :header-rows: 1

   * - Seed
     - Band, free-running
     - Boundary steps 63/64, 127/128, 191/192, 255/0 (LSB)
     - DNL, INL (LSB)
   * - 1
     - 1, 2.95 GHz
     - +11.11, +11.91, +10.02, +11.17
     - -0.31, 7.50
   * - 2
     - 0, 2.98 GHz
     - +7.68, +8.19, +8.41, +7.31
     - -0.26, 5.56
   * - 3
     - 0, 2.93 GHz
     - +10.06, +7.70, +12.80, +8.06
     - -0.29, 7.49

Every seed kept lock through all four boundaries, and the least settled hold left 0.051 LSB. ``pi_dnl_mismatch`` (-0.31 LSB) and ``pi_inl_mismatch`` (7.50 LSB) are met. A seed still moves every boundary step by up to about 4 LSB, mostly through the common ramp current that ``pi_bias`` sets (about 2.9 % a sigma), and a span loop that cancels it is not built (signoff/pending, ``pi-span-loop``). The DAC's offset sigma over 30 seeds of DC runs was 0.94 mV.

Lane
----

The lane bench (doc/lane.rst) ran in the clean-clone CI run of commit 87fa48a, schematic, FFE k = 1, both aggressors active.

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
     - 138.8 mV
     - 123.9 mV
     - 149.0 mV
   * - eye width at the sampler input
     - 0.758 UI
     - 0.745 UI
     - 0.756 UI
   * - energy, DQS at one eighth
     - 0.548 pJ/bit
     - 0.506 pJ/bit
     - 0.629 pJ/bit
   * - DQ and DQS supply power
     - 5.40, 9.39 mW
     - 4.97, 8.87 mW
     - 6.20, 10.73 mW
   * - ZQ codes found (pull-up, pull-down)
     - 75, 78
     - 123, 121
     - 52, 55
   * - DQ code found (DQS at code 32)
     - 72
     - 75
     - 69

.. image:: eye_tt.png

Held-code drift
---------------

The ``drift`` bench holds DQ at codes 63 (quadrant 0, tap 0, the last code before a boundary) and 127 (quadrant 1, tap 63) against DQS at code 32, each path loaded as in the lane: both 4:1 stages, the lane's FFE setting, twelve driver slices a line, pads, the coupled channel with quiet aggressors, far pads and the 48 ohm termination, and the DQS receiver loaded as in a byte by eight sampler pairs (two in the deck, six as the measured clock-input capacitance of a sampler). Each of the four points (0 and 105 C, 0.665 and 0.735 V, on the corner's devices and passives) has its own start point, and the edges are taken from 5.0 to 6.0 ns, once the rings have locked. The row is held at the DRAM pads, the IP's boundary. The skew at the sampler inputs (DQ at VREF against ``clk_rise`` and ``clk_fall``) is printed for the model and adds the DQS receiver's own drift. Clean-clone CI run of commit 87fa48a, schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - skew drift at the pads, code 63 (limit 8 ps)
     - 1.76 ps
     - 2.50 ps
     - 2.05 ps
   * - skew drift at the pads, code 127
     - 0.83 ps
     - 1.96 ps
     - 0.73 ps
   * - skew drift at the sampler inputs, worst code (model only)
     - 9.11 ps
     - 10.56 ps
     - 8.55 ps
   * - bench CPU time
     - 42.7 min
     - 29.3 min
     - 31.5 min

At the sampler inputs the skew moves 8.6 to 10.6 ps, because the receiver's output drivers, sized for one sampler pair, slow with a byte's load (signoff/pending, ``dqs-receiver-byte-load``).

Idle
----

Idle stops the ramps and the ring and keeps the ZQ, FFE, band and interpolator codes. The bias loops and the DAC stay on. Idle is sampled by a divide-by-four of clk_i, which never stops. The ring stops first, on a ph0-path pulse with ph0 low and ph180 high, and ``ramp_stop`` stops the ramps one divided cycle later, so no pulse is missing while the ring still runs. On exit the ramps restart one divided cycle before ``run`` releases the ring. ``run`` is retimed on whichever of I, Q, Ib and Qb lands farthest from the ph0-path pulse, chosen from the quadrant bits and the upper half of the DAC level. ``clock_divider`` holds its state while the ring is stopped, so ``clk_div2`` returns at its old phase.

Each ramp pair stops and restarts one gate after the clock a quarter period after its own, where a running ramp passes its mean, and in idle its ramps are tied to the pair's common-mode level while the source and sink run on into that node, so the bias loop and the ramps' levels do not move across idle.

The ``idle`` bench surveys four codes for the retiming margin of stop and release and runs the two codes with the least. Each has a reference run from the running operating point, left to settle, whose phase is the pre-idle value. The code with the least margin takes a long idle, started from the operating point with idle asserted and its slow nodes at their idle levels (measured in an idle replica of the ramp pairs and couplers), and the other code a short idle of 8 clock periods. The phase is compared with the reference 15 ns after exit, and the bench fails if ph0 has an edge while the ring is stopped or a ramp moves more than 5 mV while the ramps are stopped. The short idle's ramps are judged from two clock periods after ``ramp_stop`` rises, the long idle's from 2 ns, once the deck's start has settled at the couplers, until its exit at 3.4 ns. Every case carries both power-up states of ``clock_divider``. Schematic figures from the clean-clone CI run of commit 87fa48a:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - codes run (long idle, short idle)
     - 64, 192
     - 191, 63
     - 64, 192
   * - phase error 15 ns after exit, long idle (limit 3 ps)
     - 0.021 ps
     - -0.008 ps
     - 0.089 ps
   * - phase error 15 ns after exit, short idle
     - -0.093 ps
     - -0.063 ps
     - -0.157 ps
   * - ``clk_div2`` slip after exit, largest
     - 0.0016 UI
     - 0.0007 UI
     - 0.0034 UI
   * - ph0 edges while the ring is stopped
     - 0
     - 0
     - 0
   * - largest ramp movement while the ramps are stopped, long idle (bound 5 mV)
     - 0.86 mV
     - 1.30 mV
     - 0.35 mV
   * - the same, short idle
     - 0.61 mV
     - 1.86 mV
     - 0.84 mV
   * - least retiming margin of stop and release
     - 54.3 ps
     - 59.9 ps
     - 45.4 ps
   * - bench CPU time
     - 17.1 min
     - 16.6 min
     - 17.9 min

``idle_exit`` is met at every corner. The retiming margin is below the ~100 ps aimed for in the plan.

Open items
----------

Every row of the specification that is not met yet, and every part not built yet, is listed with its reason in signoff/pending. The design failures met so far, with their causes and fixes, are in doc/failures/.

emmwritepath datasheet
======================

emmwritepath is the write path of one DQ bit of an LPDDR-style DRAM interface at 12 Gb/s on ASAP7 at 0.7 V ±5%, 0 to 105 °C. A DC-modulated ramp phase interpolator, after "An 8b 6-12GHz 0.18mW/GHz DC Modulated Ramp-Based Phase Interpolator in 65nm CMOS Process" (ISSCC, paper 7.9), sets the phase of the quarter-rate serialiser clocks from the 3 GHz quadrature input clocks, 256 codes over 360°. The serialiser is 8:1 CMOS, and the driver is a segmented source-series-terminated design with ZQ-coded legs and one post-cursor FFE tap. Every figure here is from the schematic (pre-layout) unless it says otherwise. ASAP7 has no layout step for analog blocks in this project, so no figure comes from an extracted layout.

Rows of the specification
-------------------------

Every binding and stretch row at each locked corner (tt 0.70 V 25 °C, ss 0.665 V 105 °C, ff 0.735 V 0 °C), from the clean-clone CI run of commit 0ecd424, the interpolator with its ``inj_block`` input, which ended in SIGNOFF OPEN with only the rows on signoff/pending open and every planted fault caught. Against the clean-clone run of commit 6e156bb, the same design before the injection enable, the eye moved by at most 0.4 mV, INL by at most 0.05 LSB, DNL by at most 0.01 LSB, the drift by at most 0.03 ps and the timing margin at the RTL's codes from 0.417, 0.463 and 0.382 UI to 0.431, 0.450 and 0.389 UI at tt, ss and ff; the idle exit error, last tabled from the run of commit 5840442 (0.057, 0.255 and 0.088 ps), was 0.118, 0.259 and 0.180 ps, against the 3 ps limit. The sections below name the run of each of their tables; those from runs before commit 78192e1 ran the interpolator without the enable. The From column says whether a figure is the schematic's, the model's, or from the logic's routed layout. A row's limit holds at the corners that the specification names (the eye at ss, energy at tt, mismatch and the logic at tt), and the other corners are printed beside it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Status
     - From
   * - PRBS7 bit errors
     - 0
     - 0 of 137
     - 0 of 138
     - 0 of 136
     - met
     - schematic
   * - eye height at the sampler input, aggressors active
     - 70 mV at ss
     - 136.0 mV
     - 122.3 mV
     - 147.2 mV
     - met
     - schematic
   * - eye width at the sampler input, aggressors active
     - 0.40 UI at ss
     - 0.751 UI
     - 0.747 UI
     - 0.742 UI
     - met
     - schematic
   * - energy, DQS at one eighth
     - 1.4 pJ/bit at tt
     - 0.553 pJ/bit
     - 0.512 pJ/bit
     - 0.634 pJ/bit
     - met (stretch 1.0 met)
     - schematic
   * - driver impedance after ZQ, pull-up / pull-down
     - 36 to 44 ohm
     - 40.0 / 40.2
     - 40.1 / 40.2
     - 40.3 / 40.6
     - met
     - schematic
   * - driver impedance at the reset code (untrimmed)
     - reported
     - 39.6 / 40.5
     - 55.6 / 52.9
     - 30.3 / 32.4
     - reported
     - schematic
   * - model against the lane, eye height / width
     - 20 %
     - 8.3 / 10.4 %
     - 12.2 / 15.2 %
     - 6.6 / 9.4 %
     - met
     - model and schematic
   * - timing margin at 1e-12 through the 0 to 105 °C ramp, at the RTL's codes (model)
     - 0.25 UI
     - 0.431 UI
     - 0.450 UI
     - 0.389 UI
     - met
     - model
   * - interpolator DNL (pi bench), least
     - above -1 LSB
     - -0.27 LSB
     - -0.25 LSB
     - -0.31 LSB
     - met
     - schematic
   * - interpolator INL (pi bench), largest
     - at most 8 LSB
     - 5.29 LSB
     - 5.92 LSB
     - 5.75 LSB
     - met (stretch 3 LSB not met)
     - schematic
   * - interpolator DNL under mismatch, worst of 3 seeds
     - above -1 LSB
     - -0.30 LSB
     - 
     - 
     - met
     - schematic
   * - interpolator INL under mismatch, worst of 3 seeds
     - at most 8 LSB
     - 7.36 LSB
     - 
     - 
     - met
     - schematic
   * - DQ-to-DQS skew drift at a held code, at the pads
     - 8 ps
     - 1.55 ps
     - 2.00 ps
     - 1.89 ps
     - met
     - schematic
   * - phase error 15 ns after idle exit
     - 3 ps
     - 0.118 ps
     - 0.259 ps
     - 0.180 ps
     - met
     - schematic
   * - band search on transistors: ring speed with the injection blocked against the bare ring, worst band (project row)
     - 2 %
     - 0.27 %
     - 0.04 %
     - 0.37 %
     - met
     - schematic
   * - sampler offset, worst of 20 seeds
     - reported
     - 31.7 mV
     - 36.7 mV
     - 31.2 mV
     - reported
     - schematic
   * - logic bench: failures in its cases (RTL in Icarus, no corner)
     - 0
     - 0 of 16
     - 
     - 
     - met
     - RTL in Icarus, with the ``code_map`` case
   * - logic reset test: unknown outputs
     - 0
     - 0
     - 
     - 
     - met
     - RTL in Icarus
   * - logic's OpenROAD flow: violations after routing
     - 0
     - 0
     - 
     - 
     - open: met in a development run, not in CI (``flow-cpu``)
     - routed layout of the logic
   * - flow: setup / hold slack at slow, 5 % derate
     - 0 ns
     - +0.021 / +0.016 ns
     - 
     - 
     - open: met in a development run, not in CI (``flow-cpu``)
     - routed layout of the logic
   * - flow: setup / hold slack at fast, 5 % derate
     - 0 ns
     - +0.253 / +0.014 ns
     - 
     - 
     - open: met in a development run, not in CI (``flow-cpu``)
     - routed layout of the logic

Every binding row is met at every corner where it holds. Of the stretch rows, 1.0 pJ/bit is met and INL of 3 LSB is not (signoff/pending, ``pi-span-loop``). How each row moves when the interpolator's wire loads double is in the section Doubled interpolator wire loads below.

Operation
---------

The logic writes 8-bit words on each rising edge of ``clk_div2`` (1.5 GHz, the interpolated ``ph0`` divided by two) into its output registers. ``ser2to1`` turns them into four 3 Gb/s streams, and ``ser4to1`` retimes these onto the four ring phases and sends 12 Gb/s. Bit d0 of a word leaves the 4:1 stage in the ninth UI after the ``ph0`` edge that launched it, and d1 to d7 follow in order. A second 4:1 stage with its select phases rotated by 90° gives the post-cursor stream, which drives k of the twelve driver slices inverted.

The interpolator's 8-bit code is split into a quadrant (code[7:6]) and a DAC tap. The tap is 63 - code[5:0] in even quadrants and code[5:0] in odd ones, because the comparators fire on the rising ramp in even quadrants, where a higher tap fires earlier. The tap therefore does not change across a quadrant boundary, and the phase of ``ph0`` moves later as the code rises. The quadrant reaches ``quad1 quad0`` Gray-coded (quadrants 0 to 3 as 00, 01, 11, 10), so every boundary changes exactly one bit. ``pi_quadrant`` samples both bits on ``ph0``, which is not in step with the logic's clock, and with a binary code a skew between two changing bits could select a third quadrant for one ring cycle. The logic applies this map. ``code_walk`` puts out each code as the interpolator's select word, bits [7:6] on ``quad1 quad0`` and bits [5:0] on ``tap5..tap0``, so the interpolator's pins carry a tap and never code[5:0]. A one-code step then changes either the tap or one quadrant bit, never both.

At start-up the logic's band search sets ``band1 band0`` of every interpolator with ``inj_block`` high, so each ring runs free at its band's speed while lane 0's ``clk_div2`` is counted, keeps the band nearest 3 GHz, then holds every ``rst`` and drops ``inj_block`` before releasing all interpolators on one core edge (doc/logic.rst, Band search).

Ports of the blocks
-------------------

Every block ends its port list with ``vdd vss``. Static controls are CMOS levels.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Notes
   * - ``interpolator``
     - clk_i clk_q clk_ib clk_qb tap0..tap5 quad0 quad1 band0 band1 idle inj_block rst ph0 ph90 ph180 ph270 fault
     - ``pi_dac`` and ``interpolator_core``; tap0..tap5 carry the DAC tap (63 - code[5:0] in even quadrants) and quad0 quad1 the Gray-coded quadrant, as the logic's select word drives them; inj_block high shuts the four injection paths and disarms the wrong-polarity check, so the ring runs free at its band's speed while the ph0-path pulses still release it from rst; rst high holds the ring stopped with ph0 low and ph180 high; fault is latched high after a wrong-polarity lock until rst
   * - ``interpolator_core``
     - clk_i clk_q clk_ib clk_qb dac quad0 quad1 band0 band1 idle inj_block rst ph0 ph90 ph180 ph270 fault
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
     - sel high drives from the inverted post stream; en low pulls the pad low; a base leg of 24 units on each side is always on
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
     - PMOS input, common mode about 0.19 V; each output drives a byte's eight sampler clock inputs and their wire
   * - ``zq_replica``
     - zq_pu0..zq_pu6 zq_pd0..zq_pd6 zq_pd_phase rzq zq_mid
     - two slices' worth of the driver's legs; zq_pd_phase low puts the pull-up against rzq on zq_mid, high the pull-down against a second pull-up
   * - ``zq_comparator``
     - zq_mid ref clk up
     - StrongARM latch, decides on the rising edge of clk, up high when zq_mid is above ref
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

980 devices (``pi_bias`` 33, ``pi_dac`` 155, four ramps in two pairs, four comparators and pulse generators, ``pi_quadrant`` 356, ``pi_ring`` 132). The DAC's 64 taps span 0.188 VDD about half the supply, and its buffer's input pair and mirror are stacks of wide devices, so its offset under mismatch is 1.16 mV sigma at tt (``benches/dev/pi_dac_offset.sp``, each device's shift added in quadrature) and 0.94 mV over 30 seeds of DC runs in the ``mismatch`` bench. Each ramp pair stops and restarts one gate after the clock a quarter period after its own, where a running ramp passes its mean, and sits at its common-mode level in idle, tied there by 12-fin switches, with its source and sink running into that node. The pair's common mode reaches the sink's gate through 27 fF from each ramp, and the sink's cascode takes its gate from the pair's mean through 2 x 100 kohm on 0.5 pF (doc/failures/pi-hold-settling.rst). The feed of ``pi_bias`` is four units of a ramp source, its error amplifier's input pair and mirror are stacks of wide devices, and each clock phase drives its switches through two inverters, so the ramps' common current error under mismatch is about 2.9 % a sigma against 6.4 % with one unit (doc/failures/pi_bias-mismatch.rst). The feed's always-on switch replica (16 slvt fins) and the ring reference's (20 slvt fins) run near the ramp switch's current a fin and threshold flavour, so the feed copies the ramp source a unit within 0.75 % at ss and within 0.14 % at tt and ff (``benches/dev/pi_bias_feed.sp``, schematic), where an 8-fin replica copied it 4.1 % low at ss (doc/failures/pi_bias-feed-copy.rst). Its loop is compensated by 2 pF, which damps it at ff, where 1 pF let it ring with a period of about 9 ns. Each comparator's falling-input path has a 5-fin inverter, so a rising and a falling input at 2 mV/ps come out within 1.4 ps of each other at tt, ss and ff (``benches/dev/pi_comparator_delay.sp``, schematic: -0.62, +1.38 and -1.08 ps). The ring's reference in ``pi_bias`` is four units (80 uA), which holds the ring's speed sigma under mismatch to 6.8 % at tt and 9.8 % at ff (doc/failures/pi_ring-lock-range.rst). Its bands are 6, 7, 8 and 9 units of stage current, so the band nearest 3 GHz lies within about 6 % of it over a speed shift of 15 % either way: the CI run below measured 2.73, 3.05, 3.35 and 3.61 GHz at tt, 2.66, 2.89, 3.08 and 3.24 GHz at ss and 2.48, 2.82, 3.14 and 3.44 GHz at ff. A ring 13 % fast lost lock at a boundary with the earlier bands, because the injection windows of ``pi_quadrant`` close at the node's own edge (doc/failures/pi-mismatch-seeds.rst). The byte's band search counts each band with ``inj_block`` high, which opens a static device under the window gate of each of the four injection paths, pulls the gate's output high and disarms the wrong-polarity check, so the ring runs free while the ph0-path pulses still reach its stop latch and release it from rst. The ``blocks`` bench runs this search on the transistor interpolator and divider (row ``band_blocked``): in the CI run of commit 0ecd424 (schematic) the ring ran at 2.737, 3.065, 3.360 and 3.624 GHz in bands 0 to 3 at tt, 2.666, 2.895, 3.085 and 3.245 GHz at ss and 2.489, 2.831, 3.155 and 3.459 GHz at ff, within 0.37 % of the bare rings' speeds, and the counts keep band 1 at tt and band 2 at ss and ff, the bands nearest 3 GHz (doc/failures/interpolator-inj-block.rst).

Figures from the ``pi`` bench in the clean-clone CI run of commit 0ecd424, schematic. DNL and INL are taken from one table, the composite sweeps with the directly stepped boundary codes spliced in, and INL is each code's deviation from the line of slope one LSB a code through the table's mean phase. The model's table is built by the model's own equations from block decks at the corner (doc/datasheet.rst, Statistical model) and compared after removing its mean.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - direct boundary steps 63/64, 127/128, 191/192, 255/0 (LSB)
     - +7.17, +7.58, +7.19, +7.23
     - +9.64, +6.99, +9.58, +6.91
     - +5.69, +6.53, +5.77, +6.40
   * - DNL, least (LSB)
     - -0.27
     - -0.25
     - -0.31
   * - INL, largest magnitude (LSB)
     - 5.29
     - 5.92
     - 5.75
   * - model's table against the bench's, largest and rms difference (LSB)
     - 0.35, 0.15
     - 0.29, 0.13
     - 0.34, 0.13
   * - model's boundary steps 63/64, 127/128 (LSB; 191/192 and 255/0 equal them)
     - +7.25, +7.48
     - +9.88, +7.10
     - +5.88, +6.27
   * - composite against direct phase at the boundary codes
     - 1.30 ps
     - 0.82 ps
     - 1.51 ps
   * - INL error of a table linear in the DAC level between the direct codes
     - 2.00 LSB
     - 1.50 LSB
     - 2.78 LSB
   * - largest transient phase error while a boundary is crossed
     - 0.22 ps
     - 1.09 ps
     - 0.38 ps
   * - injection pulses lost, doubled at the four boundaries
     - 1, 0
     - 1, 0
     - 2, 0
   * - ring phase still to move at the end of the least settled hold (bound 0.1 LSB)
     - 0.033 LSB
     - 0.091 LSB
     - 0.093 LSB
   * - one-code step settled to 0.5 % (cycles, counted on the couplers' level)
     - 8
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
     - 43.3 min
     - 42.1 min
     - 43.6 min

``pi_dnl`` and ``pi_inl`` are met at tt, ss and ff. The INL stretch row (3 LSB) is not met: the boundary steps of +5.7 to +9.6 LSB, which a span loop would narrow, give most of the INL. A one-code step settles within the 10 cycles aimed for at every corner, at ss on the last of them. The hold check starts one and a half periods after a boundary's code change, because ``pi_quadrant`` retimes the new quadrant on a ring tap and the last edge of the old code can come a period and a quarter after the change; with the new feed at ss that edge came 1.2 ps after one period (doc/failures/pi_bias-feed-copy.rst).

Under mismatch the ``mismatch`` bench (same CI run, tt, three fixed seeds with delvtrand on every interpolator device) gave:

.. list-table::
   :header-rows: 1

   * - Seed
     - Band, free-running
     - Boundary steps 63/64, 127/128, 191/192, 255/0 (LSB)
     - DNL, INL (LSB)
   * - 1
     - 1, 3.06 GHz
     - +10.57, +11.13, +9.41, +10.56
     - -0.30, 7.27
   * - 2
     - 0, 3.10 GHz
     - +7.09, +7.68, +7.91, +6.89
     - -0.26, 5.39
   * - 3
     - 0, 3.04 GHz
     - +9.54, +7.20, +12.41, +7.51
     - -0.29, 7.36

Every seed kept lock through all four boundaries, and the least settled hold left 0.045 LSB. ``pi_dnl_mismatch`` (-0.30 LSB) and ``pi_inl_mismatch`` (7.36 LSB) are met. A seed still moves every boundary step by up to about 4 LSB, mostly through the common ramp current that ``pi_bias`` sets, and a span loop that cancels it is not built (signoff/pending, ``pi-span-loop``). The DAC's offset sigma over 30 seeds of DC runs was 0.94 mV.

The DNL and INL of the spliced tables with the polarity check's repair (``python3 -m writepath.inl`` on the bench's ``pi_phases.txt``): tt and ss from the clean-clone CI run of commit d8752b5, ff from a ``pi`` run of the same circuits, before the injection enable; their steps, DNL and INL differ from those above by at most 0.09 LSB:

.. image:: pi_dnl_inl.png

``pi_quadrant`` checks the ring's polarity at every ph90-path pulse by latching the ring's 315 degree tap, which must be high there. A ring locked half a period off reads low twice in a row, and the check then stops and releases the ring and latches ``fault``. The check first latched ph0, whose rising edge the pulse straddles, and with doubled wire loads at ss it stopped a ring that was locked the right way round (doc/failures/pi_quadrant-polarity-check-margin.rst).

Lane
----

The lane bench (doc/lane.rst) ran in the clean-clone CI run of commit 5840442, schematic, FFE k = 1, both aggressors active, the DQS receiver on the byte's spine, at the ZQ codes, band, DQ code and DQS code that the byte's RTL found around the corner's model (built by the bench from its own block runs). The model's figures come from the statistical model's noise-free eye of the lane's own bits, built from transistor pulse responses at the lane's ZQ codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - PRBS7 bit errors, bits compared
     - 0, 137
     - 0, 138
     - 0, 136
   * - eye height at the sampler input
     - 135.8 mV
     - 122.2 mV
     - 147.5 mV
   * - eye width at the sampler input
     - 0.748 UI
     - 0.744 UI
     - 0.742 UI
   * - least eye height over the central 0.40 UI
     - 90.2 mV
     - 84.9 mV
     - 87.8 mV
   * - model's noise-free eye: height, width, least height over 0.40 UI
     - 147.3 mV, 0.829 UI, 103.0 mV
     - 137.2 mV, 0.861 UI, 101.2 mV
     - 157.1 mV, 0.812 UI, 99.0 mV
   * - model against the lane: height, width (rows at most 20 %)
     - 8.4 %, 10.8 %
     - 12.3 %, 15.7 %
     - 6.5 %, 9.5 %
   * - energy, DQS at one eighth
     - 0.552 pJ/bit
     - 0.512 pJ/bit
     - 0.634 pJ/bit
   * - DQ and DQS supply power
     - 5.43, 9.60 mW
     - 5.01, 9.09 mW
     - 6.24, 10.95 mW
   * - ZQ codes and band found by the RTL around the model (pull-up, pull-down, band)
     - 50, 52, 1
     - 99, 96, 2
     - 27, 30, 2
   * - DQ code and DQS code found by the RTL
     - 31, 43
     - 32, 35
     - 29, 47
   * - strobe offset from the eye centre, measured and model (positive late)
     - 0.021, 0.005 UI
     - 0.020, 0.008 UI
     - 0.032, 0.005 UI
   * - DQS crossing at the far pads to ``clk_rise``
     - 32.1 ps
     - 42.6 ps
     - 26.0 ps

The model's eye is 6.5 to 12.3 % taller and 9.5 to 15.7 % wider than the lane's. It carries no serialiser phase offsets or jitter, and the transistor lane's crossings are visibly spread by the serialiser's and driver's edge timing (below), so most of the width difference is timing that the pulse responses do not hold. The RTL chose its codes on the model, and the lane's strobes then sat 0.021, 0.020 and 0.032 UI late of the eye centre at tt, ss and ff, where the model predicted 0.005, 0.008 and 0.005 UI: the model placed the strobe 1.0 to 2.3 ps early of where the lane has it.

.. image:: eye_model_ss.png

.. image:: eye_ss.png

.. image:: eye_tt.png

Energy
^^^^^^

Each path's blocks draw from one supply a group in the lane deck, so the energy a bit splits by block group (lane bench, clean-clone CI run of commit d8752b5, schematic). DQ counts whole and DQS at one eighth, as in the ``energy`` row. The four 4:1 stages' clock inputs are driven by the ring's tap buffers, so their clock load is booked to the interpolator.

.. list-table::
   :header-rows: 1

   * - Group (pJ/bit, DQS at one eighth)
     - tt
     - ss
     - ff
   * - interpolator (ring taps drive the 4:1 stages' clocks)
     - 0.159
     - 0.142
     - 0.196
   * - divider and output registers
     - 0.002
     - 0.002
     - 0.003
   * - serialisers
     - 0.003
     - 0.003
     - 0.004
   * - driver slices
     - 0.388
     - 0.365
     - 0.431
   * - total (``energy`` row)
     - 0.553
     - 0.513
     - 0.634

The driver slices take 68 to 71 % of the energy and the interpolator 28 to 31 %. The divider, the output registers and the serialisers' data paths take about 1 %.

Driver and ZQ
-------------

Each of the twelve driver slices has a pull-up and a pull-down, each a series resistor (175 and 200 ohm) and legs of stacked single-fin slvt devices. A base leg of 24 units is always on, and seven binary-weighted legs of 1 to 64 units trim the rest, so the codes cover only the spread over corners and the found code lies well inside the range at every corner and crossing (doc/failures/driver_slice-zq-range.rst). Before the base leg, ZQ found codes 123 and 121 of 127 at ss, 1.3 % of impedance from the end of the range.

``zq_replica`` holds two slices' worth of these legs: a pull-up against the external 240 ohm reference on ``rzq``, a second pull-up at the same code, and a pull-down against that second pull-up. ``zq_pd_phase`` selects which midpoint reaches ``zq_mid``. Without mismatch the replica's impedance is within 0.19 % of the driver's at every corner. ``zq_comparator`` is a StrongARM latch with an NMOS input pair of 48 fins a side and a 2 kohm, 100 fF filter on each input against kickback; its threshold lies within 0.5 mV of zero at tt, ss and ff (``benches/dev/zq_comparator_offset.sp``), and the threshold shifts of its devices add to about 3.7 mV sigma (single-device sensitivities, not a seeded run). ``rtl/zq_cal.sv`` searches the pull-up and then the pull-down: seven successive-approximation decisions and eight single steps, each decision six core cycles with the comparator clocked for four of them. Where the last eight decisions never change, it raises ``timeout``, keeps the reset code 52 on both sides and skips the pull-down phase.

The ``zq`` bench runs ``zq_cal`` in Icarus under cocotb, and answers each comparator decision with a transient of ``zq_replica`` and ``zq_comparator`` at the code the search has reached, with the 240 ohm reference and a 4 kohm divider for ``ref``. The driver's impedance is then measured with twelve slices at the found and the reset codes, as (VDD - V)/I and V/I with the pad held at VDD/2. A second case with a 2 kohm reference, which no code can reach, must end in the time-out flag with the reset codes kept.

Figures from the ``zq`` bench in the clean-clone CI run of commit 5840442, schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - codes found, pull-up and pull-down (15 decisions a phase)
     - 51, 53
     - 99, 96
     - 27, 30
   * - impedance at the found codes, pull-up and pull-down (rows 36 to 44 ohm)
     - 40.00, 40.20 ohm
     - 40.10, 40.20 ohm
     - 40.31, 40.62 ohm
   * - impedance at the reset code 52 (untrimmed)
     - 39.64, 40.53 ohm
     - 55.58, 52.94 ohm
     - 30.33, 32.37 ohm
   * - step at the found code
     - 0.93, 0.82 %
     - 0.50, 0.45 %
     - 1.52, 1.34 %
   * - impedance to the strong end of the range (code 127)
     - 33.7, 29.8 %
     - 11.2, 10.9 %
     - 48.8, 44.3 %
   * - impedance to the weak end (code 0)
     - 152, 143 %
     - 267, 230 %
     - 87, 90 %
   * - replica against driver at the found code
     - 0.00, +0.05 %
     - -0.07, -0.16 %
     - +0.06, +0.19 %
   * - reference out of range (2 kohm): time-out flag, codes kept
     - 1, 52 and 52
     - 1, 52 and 52
     - 1, 52 and 52
   * - bench CPU time
     - 2.4 min
     - 2.3 min
     - 2.4 min

``rout_pullup`` and ``rout_pulldown`` are met at every corner. The step at ff is 1.52 % on the pull-up, at the 1.5 % aimed for. The codes that the RTL found around the model's ZQ curve (DC runs of the replica with its code pins on ideal sources, in ``blocks`` and ``lane``) were 50/52, 99/96 and 27/30 at tt, ss and ff, against 51/53, 99/96 and 27/30 from the transistor comparator in the ``zq`` bench, at most 1 code apart. DC sweeps of all 128 codes (the change's development runs) put the found codes at least 16 % of impedance inside the strong end at the four crossings of ``make crossed`` (ss at 0 °C 19.6 and 16.1 %, ff hot at low supply 42.2 and 38.9 %, ss with the fast passives 24.0 and 26.1 %, ff with the slow passives 34.4 and 27.2 %); the ``zq`` bench itself was not run at the crossings.

Receiver and samplers
---------------------

``dqs_receiver`` drives a byte's eight sampler clock inputs on each of ``clk_rise`` and ``clk_fall`` through a three-stage tapered slvt buffer (6, 24 and 96 fins a device). It sits mid-byte, and each clock runs 160 um either way on a wide upper-metal track (2 ohm/um, 0.2 fF/um, four RC sections an arm, scaled by ``res_scale`` and ``cap_scale``), with a sampler every 40 um. The lane, ``drift`` and ``blocks`` carry this spine, with the deck's own samplers at the far end of one arm and every other clock input as the measured input capacitance of a sampler. The first inverter after each amplifier switches near 0.2 V, below the amplifier's balance level, where its output is steepest and its timing moves least with temperature. Each clock therefore rises about 20 mV before the DQS crossing and has a duty cycle of 53 to 55 %. The samplers decide on the rising edge only (doc/failures/dqs_receiver-byte-load.rst).

The ``sampler`` bench puts a threshold shift of sigma 15 mV for a one-fin, one-finger device, scaled by one over the square root of fins times fingers, on every device of 20 samplers with fixed seeds, and finds each one's offset by a DC search of short clocked transients. Every trial follows a preset decision of each sign, because the trip point moves by up to 1.3 mV with the decision before it (doc/failures/sampler-decision-memory.rst). The offset is not trimmed.

Statistical model and timing margin
-----------------------------------

The model (``writepath/model.py``) is a statistical eye at the DRAM sampler. Its terms are:

- the victim's pulse response and the two aggressors' far-end pulse responses at the sampler input, from one transient of the twelve driver slices at the corner's ZQ codes and FFE k = 1, pads, the coupled channel, the terminations and the samplers' input loads (``writepath/pulses.py``), checked against a 40-bit PRBS stretch of the same run;
- ISI and crosstalk as the convolution of the two-level distributions of every cursor, the aggressors at their worst phase at every point;
- the serialiser's four phase offsets, from the ring's phases in the model's whole-interpolator decks;
- random jitter of 0.3 ps rms on each of the DQ and DQS clocks (0.42 ps together) and 1 mV rms sampler noise, both Gaussian;
- the samplers' offset, the mean of the ``sampler`` seeds, as a static shift of the threshold;
- the interpolator's code-to-phase table at 0 and 105 °C, built by the model's own equations from block runs (the ramp pair, the threshold loop and the comparators at three held DAC levels, the DAC by DC, and one whole-interpolator deck at an even and an odd code for the injection offsets), and the DQS receiver's delay with the byte's spine at 0 and 105 °C.

The ``blocks`` bench writes these terms into the model description (``writepath/logic_model.py``, JSON that names its generator), which places each lane's eye against the DQS strobe absolutely. The DQ and DQS paths are copies from the ring phases onward, so a lane's strobe lies phase(DQS code) - phase(DQ position) + the receiver's delay - the lane's own skew - the reference after its eye centre, where the reference is the eye centre's time after its own bit's far-end crossing, from a 1010 pattern superposed from the victim pulse and averaged over the four serialiser phases (``model_reference_ps``). The model leaves out that DQS runs on ``channel_line`` rather than the coupled channel, without a post slice, and that the receiver takes the crossing of DQS_t and DQS_c rather than one line's mid level; the lane prints the model's strobe offset beside the one it measures (doc/lane.rst). The byte's eight lanes have the same pulse responses, and their own delays spread over 13 ps.

The bench then runs the byte's RTL (doc/logic.rst) in Icarus under cocotb around this description, once for each direction of the temperature ramp, side by side: ZQ against the replica's curve, the band search, the byte's training at the ramp's start (0 C for the rising ramp, 105 C for the falling one), and 64 retracks on request and grant, one at each temperature step, with the interpolator's table and the receiver's delay interpolated linearly between their runs at 0 and 105 C. The margin is twice the smaller of setup and hold on the 1e-12 contour at VREF at the position that the RTL holds for each lane at each step, worst over both ramps, the eight lanes and the four serialiser phases. Beside it the bench runs the model's own reference search (the plan's training sequence in Python, ``writepath/training.py``) through the same ramps and prints its codes and margins, so that the RTL is judged against a search that is not the same run.

Figures from the ``sampler`` and ``blocks`` benches in the clean-clone CI run of commit 5840442 (model, from schematic block runs).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - sampler offset over 20 seeds: worst magnitude, mean, sigma
     - 31.7, -2.1, 10.9 mV
     - 36.7, -2.4, 12.9 mV
     - 31.2, -2.1, 11.5 mV
   * - sampler decision time at 5 mV (0 C, corner, 105 C)
     - 25.5, 26.3, 28.6 ps
     - 32.9, 36.5, 36.5 ps
     - 20.5, 20.5, 23.1 ps
   * - DQS receiver to the sampler clock with the byte's spine, 0 and 105 C
     - 31.3, 33.6 ps
     - 38.8, 41.8 ps
     - 26.0, 27.7 ps
   * - serialiser phase offsets ph0, ph90, ph180, ph270
     - +0.83, +0.12, -0.64, -0.32 ps
     - +1.15, +0.19, -0.85, -0.49 ps
     - +0.65, +0.19, -0.58, -0.27 ps
   * - eye width at 1e-12 and VREF, worst serialiser phase
     - 0.496 UI
     - 0.534 UI
     - 0.460 UI
   * - eye centre after its bit's far-end crossing (the model's reference)
     - 45.7 ps
     - 44.3 ps
     - 47.4 ps
   * - ZQ codes and band: the RTL around the model, the curve's own crossing and the start point's band
     - 50/52 band 1; 50/52 band 1
     - 99/96 band 2; 99/96 band 2
     - 27/30 band 2; 27/30 band 2
   * - DQS code after training at 0 C and at 105 C: RTL; reference search
     - 42, 41; 43, 42
     - 36, 35; 38, 36
     - 47, 46; 50, 50
   * - lane codes after training at 0 C, lanes 0 to 7: RTL
     - 30 27 25 25 24 34 32 32
     - 30 29 28 26 25 35 34 31
     - 29 27 24 24 22 34 31 30
   * - the same, reference search
     - 29 28 27 25 23 35 33 31
     - 32 30 29 27 26 37 35 34
     - 32 30 28 27 25 36 35 33
   * - timing margin, ramp 0 to 105 C and 105 to 0 C, at the RTL's codes (limit 0.25 UI)
     - 0.429, 0.435 UI
     - 0.462, 0.465 UI
     - 0.396, 0.398 UI
   * - the same, at the reference search's codes
     - 0.442, 0.443 UI
     - 0.479, 0.482 UI
     - 0.403, 0.404 UI
   * - lanes at least 8 codes from a boundary after the RTL's DQS walk
     - 8 of 8
     - 8 of 8
     - 8 of 8
   * - bench CPU time (``blocks``), of which the RTL in Icarus
     - 15.6 min, 1.9 min
     - 16.1 min, 2.1 min
     - 16.3 min, 2.2 min

``timing_margin`` is met at every corner at the codes that the RTL chose, worst at ff (0.396 UI). The RTL's lane codes lie within 4 codes of the reference search's, and its margins 0.014, 0.017 and 0.008 UI below the reference search's at tt, ss and ff. The margin is taken at the samplers' mean offset. At the worst seed's offset (31 to 37 mV) the model's eye at 1e-12 and VREF has no edge within 1.5 UI at any corner, so a sampler at that offset needs its VREF trained, and the item is open (signoff/pending, ``model-sampler-offset``, doc/failures/sampler-offset.rst). The bathtub at ss (doc/bathtub_ss.png) and the training trace (doc/training_ss.png: the last sweep's pass and fail against position for the eight lanes, and the RTL's positions through both ramps) were drawn by the ``blocks`` bench at ss in the same run.

.. image:: bathtub_ss.png

.. image:: training_ss.png


Held-code drift
---------------

The ``drift`` bench holds DQ at codes 63 (quadrant 0, tap 0, the last code before a boundary) and 127 (quadrant 1, tap 63) against DQS at code 32, each path loaded as in the lane: both 4:1 stages, the lane's FFE setting, twelve driver slices a line, pads, the coupled channel with quiet aggressors, far pads and the 48 ohm termination, and the DQS receiver on the byte's spine with two sampler pairs in the deck and the other clock inputs as the measured input capacitance of a sampler. Each of the four points (0 and 105 C, 0.665 and 0.735 V, on the corner's devices and passives) has its own start point, and the edges are taken from 5.0 to 6.0 ns, once the rings have locked. The row is held at the DRAM pads, the IP's boundary. The skew at the sampler inputs (DQ at VREF against ``clk_rise`` and ``clk_fall``) is printed for the model and adds the DQS receiver's own drift. The model's drift is the difference of its interpolator tables, built from block decks at each point, with the corner's injection offsets. Clean-clone CI run of commit 5840442, schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - skew drift at the pads, code 63 (limit 8 ps)
     - 1.49 ps
     - 1.51 ps
     - 1.90 ps
   * - skew drift at the pads, code 127
     - 1.25 ps
     - 1.89 ps
     - 0.71 ps
   * - skew drift at the sampler inputs, worst code (model only, aim 5 ps)
     - 3.57 ps
     - 5.46 ps
     - 2.25 ps
   * - the model's drift, code 63 and 127
     - 1.56, 1.18 ps
     - 1.56, 1.78 ps
     - 1.95, 0.68 ps
   * - bench CPU time
     - 36.6 min
     - 36.0 min
     - 37.8 min

At the sampler inputs the skew moves at most 5.5 ps, inside 8 ps but above the 5 ps aimed for at ss, where the receiver's delay rises about 3 ps from 0 to 105 C while the pad skew falls (signoff/pending, ``dqs-receiver-drift-aim``).

Idle
----

Idle stops the ramps and the ring and keeps the ZQ, FFE, band and interpolator codes. The bias loops and the DAC stay on. Idle is sampled by a divide-by-four of clk_i, which never stops. The ring stops first, on a ph0-path pulse with ph0 low and ph180 high, and ``ramp_stop`` stops the ramps one divided cycle later, so no pulse is missing while the ring still runs. On exit the ramps restart one divided cycle before ``run`` releases the ring. ``run`` is retimed on whichever of I, Q, Ib and Qb lands farthest from the ph0-path pulse, chosen from the quadrant bits and the upper half of the DAC level. ``clock_divider`` holds its state while the ring is stopped, so ``clk_div2`` returns at its old phase.

Each ramp pair stops and restarts one gate after the clock a quarter period after its own, where a running ramp passes its mean, and in idle its ramps are tied to the pair's common-mode level while the source and sink run on into that node, so the bias loop and the ramps' levels do not move across idle.

The ``idle`` bench surveys four codes for the retiming margin of stop and release and runs the two codes with the least. Each has a reference run from the running operating point, left to settle, whose phase is the pre-idle value. The code with the least margin takes a long idle, started from the operating point with idle asserted and its slow nodes at their idle levels (measured in an idle replica of the ramp pairs and couplers), and the other code a short idle of 8 clock periods. The phase is compared with the reference 15 ns after exit, and the bench fails if ph0 has an edge while the ring is stopped or a ramp moves more than 5 mV while the ramps are stopped. The short idle's ramps are judged from two clock periods after ``ramp_stop`` rises, the long idle's from 2 ns, once the deck's start has settled at the couplers, until its exit at 3.4 ns. Every case carries both power-up states of ``clock_divider``. Schematic figures from the clean-clone CI run of commit 0ecd424:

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
     - 0.060 ps
     - 0.259 ps
     - 0.087 ps
   * - phase error 15 ns after exit, short idle
     - -0.118 ps
     - 0.203 ps
     - -0.180 ps
   * - ``clk_div2`` slip after exit, largest
     - 0.002 UI
     - 0.003 UI
     - 0.004 UI
   * - ph0 edges while the ring is stopped
     - 0
     - 0
     - 0
   * - largest ramp movement while the ramps are stopped, long idle (bound 5 mV)
     - 0.43 mV
     - 0.61 mV
     - 0.39 mV
   * - the same, short idle
     - 0.61 mV
     - 1.70 mV
     - 0.83 mV
   * - least retiming margin of stop and release
     - 54.8 ps
     - 56.9 ps
     - 45.9 ps
   * - bench CPU time
     - 23.8 min
     - 23.1 min
     - 25.6 min

``idle_exit`` is met at every corner. The retiming margin is below the ~100 ps aimed for in the plan.

Doubled interpolator wire loads
-------------------------------

ASAP7 has no layout of the analog blocks in this project, so the risk of layout is carried by the interpolator's wire loads, which ``pi_wire_scale`` multiplies. ``make wire2x`` runs every bench whose deck holds an interpolator with those loads doubled (doc/wire2x.rst, where every row is tabled at 1x and 2x at each corner with its run). The ring slows by about 12 % and the band search moves up one band at tt and ss. The lane closes PRBS7 with no error at every corner, and every binding row that completed stays met (ss eye 121.9 mV and 0.730 UI, margin 0.393 UI at ff, drift at the pads at most 2.18 ps, idle error at most 0.26 ps). The ``pi`` bench at ss first stopped on a false wrong-polarity fault, repaired above. After the repair every boundary completes there (DNL -0.25 LSB, INL 5.61 LSB), but the bench still stops on its settling check, so the ``pi`` rows at ss with doubled loads remain open (signoff/pending, ``wire2x-pi-ss-hold``).

Logic and registers
-------------------

The byte's logic (``rtl/``, top ``write_byte``, doc/logic.rst) runs on ``clk_core`` at 750 MHz with a 16-bit word a lane a cycle and on each lane's ``clk_div2``. After reset it calibrates ZQ, searches the ring band with the injection blocked, releases every interpolator on one core edge and trains the byte: each DQ lane sweeps 320 codes from a failing code with its turn and code held as one position, takes the centre of its window with its carry, and the DQS code is walked within its quadrant to keep the DQ centres at least 8 codes from a quadrant boundary. Retracking then asks for the byte every ``RETRACK`` core cycles, probes both edges of every lane only while the controller grants it with writes withheld, and moves each lane by at most one code.

In the CI run of commit 0ecd424 the ``logic`` bench (doc/logic.rst) ran its 16 cases around the model description at tt with 0 failures, ``code_map_errors`` was 0, and the reset test found 0 unknown outputs (4.8 CPU minutes). Around each corner's own model, in ``blocks`` and ``lane``, the RTL found the ZQ codes, bands and codes tabled above (Statistical model and timing margin, Lane).

Registers
^^^^^^^^^

Registers are 32 bits at word addresses on ``reg_addr``. A write takes effect on the next ``clk_core`` edge.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Access
     - Reset
   * - 0x00
     - ``CONTROL``
     - [0] ``zq_start``, [1] ``band_start``, [2] ``train_start``, [3] ``clear_errors`` (pulses, read as 0); [8] ``retrack_enable``, [9] ``idle``, [10] ``user_mode``, [11] ``dqs_walk``
     - rw
     - ``dqs_walk`` 1, others 0
   * - 0x01
     - ``STATUS``
     - [0] ZQ busy, [1] ZQ done, [2] ZQ time-out, [3] band search busy, [4] byte released, [5] training, [6] trained, [7] training failed (no window), [8] training time-out, [9] retracking, [10] idle, [11] a lane lost its window in retracking, [23:16] wrong polarity seen (sticky, a bit a lane)
     - r
     - 0
   * - 0x02
     - ``ZQ``
     - [6:0] pull-up code, [14:8] pull-down code
     - r
     - 52, 52
   * - 0x03
     - ``FFE``
     - [1:0] FFE setting k, on ``ffe``
     - rw
     - 0
   * - 0x04
     - ``BAND``
     - [1:0] ring band; a write sets the band outside a search
     - rw
     - 0
   * - 0x05, 0x06
     - ``BAND_COUNT``
     - [15:0] and [31:16] the count of bands 0 and 1 (0x05), 2 and 3 (0x06)
     - r
     - 0
   * - 0x07
     - ``DQS``
     - [11:0] DQS position, [23:16] DQS start code (rw), the reset code of every interpolator and the DQS code at the start of a training
     - rw
     - start 32
   * - 0x08
     - ``RETRACK``
     - [15:0] retracking interval in core cycles (rw), [31:16] retracks done (r)
     - rw
     - 256
   * - 0x09
     - ``PROBE``
     - [7:0] words counted by one probe
     - rw
     - 32
   * - 0x0a
     - ``SETTLE``
     - [7:0] core cycles after each code step
     - rw
     - 4
   * - 0x0b
     - ``TIMEOUT``
     - [15:0] training time-out in units of 256 core cycles, 0 for none
     - rw
     - 1024
   * - 0x0c
     - ``IDLE_SETTLE``
     - [7:0] core cycles after idle before writes resume
     - rw
     - 12
   * - 0x10 + l
     - ``POSITION``
     - [11:0] lane l's position (signed, turn * 256 + code)
     - r
     - 32
   * - 0x18 + l
     - ``WINDOW``
     - [11:0] lowest and [27:16] highest passing position of lane l's last sweep or retrack
     - r
     - 0
   * - 0x20 + l
     - ``ERRORS``
     - [15:0] lane l's PRBS errors since ``clear_errors``, saturating
     - r
     - 0


Logic implementation
--------------------

The byte's logic goes through the kit's stock OpenROAD-flow-scripts for asap7 (``flow/run.sh`` with ``flow/config.mk`` and ``flow/write_byte.sdc``). Synthesis reads the SystemVerilog with Yosys's ``read_slang`` and maps against the slow Liberty (``CORNER = WC``). Every later step loads the slow and fast corners (``CORNERS = slow fast``) and repairs hold to 10 ps at each. The SDC puts ``clk_core`` at 750 MHz and each lane's ``clk_div2`` at 1.5 GHz, with a 5 % derate on every delay. The ``flow`` bench (``make flow``) counts the detailed router's remaining violations and times the routed design (``6_final.odb`` with ``6_final.spef``) in a fresh OpenROAD session for each corner, with that corner's Liberty alone. The flow's LVS step is not used.

Figures from a development run of the flow on two threads with the RTL (the select word with the tap reversed in even quadrants), SDC and floorplan settings as committed, on a machine shared with a clean-clone CI run, read by the ``flow`` bench's own readers (routed layout of the logic, not of an analog block):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - violations left after detailed routing
     - 0
   * - worst setup and hold slack at the slow corner, 5 % derate
     - +0.021 ns, +0.016 ns
   * - worst setup and hold slack at the fast corner, 5 % derate
     - +0.253 ns, +0.014 ns
   * - cells after routing, cell area, core area
     - 36,380, 4589 um², 8196 um²
   * - CPU time (detailed routing)
     - 138 min (101 min)

The flow costs 110 to 138 CPU minutes against 20 in the plan, and with it in the sign-off the CI run would take over 100 minutes by an estimate from the CPU times, so the ``flow`` bench is not yet in the sign-off configuration and its five rows stand open in signoff/pending with these figures (``flow-cpu``). The planted fault that tells the flow only the slow corner (``tests/faults/flow_slow_only.patch``) is built but not caught: a run of a patched copy through the ``flow`` bench left 0 violations and a hold slack of +0.011 ns at the fast corner, because the hold repaired at slow with its 10 ps margin also holds at fast under the SDC's port constraints (signoff/pending, ``fault-flow-slow-only``).

Open items
----------

Every row of the specification that is not met yet, and every part not built yet, is listed with its reason in signoff/pending. The design failures met so far, with their causes and fixes, are in doc/failures/.

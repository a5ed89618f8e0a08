Lane bench
==========

The lane bench carries PRBS7 at 12 Gb/s through every block of the write path as transistors, through the pads and the coupled channel, into the two DRAM-side samplers, and compares the bits that the samplers take with those sent. It runs as ``python3 -m writepath lane`` under ``signoff`` at each locked corner, and ``make lane`` runs it at tt alone.

Deck
----

The deck is written by ``writepath/lane.py`` from ``$SIGNOFF_HEADER`` (models, temperature, supply and the corner's ``res_scale``, ``cap_scale`` and ``pi_wire_scale``) and ``$SIGNOFF_NETLIST`` (the leaf blocks and the kit cells), with ``circuits/interpolator.sp`` included as the level above the interpolator's blocks. It holds no behavioural element. The bench's own parts are:

.. list-table::
   :header-rows: 1

   * - Part
     - Made of
   * - input clocks I, Q, Ib, Qb
     - 3 GHz square waves made of their odd harmonics up to the 11th with Lanczos weights (14 ps from 20 to 80 %, 1.2 % overshoot) through 50 ohm, shared by both interpolators
   * - static codes (taps, quadrant, band, ZQ codes, FFE selects, ties)
     - DC levels through kit inverters (``INVx1_ASAP7_75t_R``) on a bench supply; each interpolator's taps and quadrant bits are those that ``code_walk`` drives for its code, read from the RTL in Icarus
   * - reset and idle
     - levels through kit inverters, released at 1 ns and 2 ns, so both rings start from their stopped state
   * - output registers of the logic
     - eight ``DFFHQNx1_ASAP7_75t_R`` on ``clk_div2``, fed through 1 kohm with the complement of each bit (QN carries the bit), changing half a ``clk_div2`` period before the edge that launches the word
   * - aggressors
     - two PRBS7 streams of other seeds (0x25 and 0x5A) at 12 Gb/s through 40 ohm, switching at the phase chosen below
   * - terminations and reference
     - 48 ohm to ground at the far end of every line, VREF at 0.273 VDD through 1 kohm with 2 pF
   * - supplies
     - the DQ path (interpolator, divider, output registers, serialisers, driver), the DQS path, the DRAM side and the bench each have their own source

FFE is set to k = 1 (one slice on the post stream). Slices that share every input are in parallel, so each group is one ``driver_slice`` instance whose ``units`` parameter multiplies its fingers and wire loads and divides its resistors: eleven units on the main stream and one on the post stream for DQ, and twelve for each DQS line. Without mismatch the twelve-unit instance draws the DC pad current of twelve separate slices to within 0.02 % (at tt, codes 75 and 78), and it saves 2800 devices. The DQS interpolator is held at the code that the logic chose, which starts at 32 (tap 31, mid-range) and is walked within quadrant 0, and DQS_t and DQS_c carry 1010 and 0101 from their own 4:1 stages.

The supplies are at VDD from time zero and the interpolators' slow bias loops (``ramp_bias``, ``ring_bias``, ``vth_ctl_p``, ``vth_ctl_n``, the bias loop's own nodes and each ramp pair's common mode) start at the levels that ``startup.operating_point`` measures at the corner in the bench's own run, because the whole lane has no DC operating point and a loop started from zero slews for tens of nanoseconds. The ramps and couplers start at their means and each ring in its stopped state. Every filter of the bench starts at its level: VREF at 0.273 VDD, each output register's 1 kohm input at its first bit and each aggressor's near pad at its first level. These levels are ``.ic`` values that the transient's own operating point holds, with no ``uic``. Newton's method finds no operating point for the lane without them, so the deck first solves one by ngspice's pseudo-transient with the ``.ic`` nodes held by sources, writes every node's level, and then runs the transient in a deck of the lane's circuit alone, whose operating point holds every node at that level and lets it go at time zero (doc/failures/bench-start-levels.rst, doc/failures/bench-operating-point.rst). No ideal switch or source sits on a node inside the IP in the transient. The transient runs gear integration with KLU and a largest step of 2 ps. Where the step still collapses, the deck is run once more with trapezoidal integration (doc/failures/lane-timestep.rst).

Codes and timing
----------------

The lane runs at the codes that the byte's RTL finds around the corner's model, as the chip would after its start-up. The bench first builds that model from its own block runs (the ZQ replica's curve by DC, the start point and band speeds, the interpolator's code-to-phase table by the model's equations, the DQS receiver's delay, the samplers' offsets and the pulse responses), writes the model description into its run folder, and runs ``writepath.logic.close_loops`` at the corner's temperature: ZQ, band search and the byte's training in Icarus (doc/logic.rst). The lane then takes the ZQ codes, the band, lane 0's DQ code and the DQS code that the RTL ended on. No value of the bench is looked up by corner name, so the same bench serves a crossed corner and an ``--at`` run (doc/failures/lane-corner-values.rst).

The model places the DQ eye against the DQS strobe absolutely. The DQ and DQS paths are copies from the ring phases onward, so the strobe is the DQS far-pad crossing plus the receiver's delay, and the eye centre lies a reference time after its own bit's far-end crossing, both taken from the pulse responses (``model_reference_ps``). The bench prints the strobe offset that the model predicts for the RTL's codes (``model_strobe_offset_ui``, and the beat, 0 for the right bit) beside the one it measures (``strobe_offset_ui``), and their difference (``strobe_offset_model_error_ps``).

- ``clk_div2`` phase: a short run of the DQ interpolator and divider from a stopped ring (8 ns) gives the ``clk_div2`` edge that times the output registers' data. The words change half a divided period before their launch edge, and the lane run checks its own first settled ``clk_div2`` edge against the one its words were scheduled on (``lane_launch_error_ps``); the run fails beyond an eighth of a divided period (83 ps). A divider started in its other state would put the edge half a period away.
- Launch to pad: the time from the ``clk_div2`` edge that launches word 0 to the start of bit 0 at the near pad. The UI fraction comes from the near pad's edges, and the whole UIs from aligning the bits sampled mid-UI, from 2 ns after the launch on, with the sent stream.

Aggressor phase
---------------

The aggressors switch at the phase that closes the eye height most. Before the lane runs, the channel with the lane's pads, 40 ohm sources and 48 ohm terminations is stepped from each source (``writepath.channel.lane_steps``, a linear transient at the corner). The victim's and both aggressors' PRBS7 streams are superposed from these step responses, and the eye height of the sum is found with each aggressor bit n switching 0 to 15/16 UI after the victim's bit n at the near end, in sixteenths of a UI. The phase of the lowest height is used, and the earliest of equal ones. It is about 0.69 UI at every corner (doc/failures/lane-aggressor-phase.rst).

In the counted run bit 0 of each aggressor leaves its source at the launch of word 0 plus an estimate of the launch-to-pad time plus the phase, less the 15 ps that a 40 ohm source with 20 ps edges takes to bring its pad to half level (from the same step responses). The estimate is 647.6 ps for the path from the launch to the driver slices' input plus the driver's and pad's delay from the model's pulse run at the corner (doc/failures/lane-aggressor-estimate.rst). The phase that the aggressors then had is read back from the run's own launch-to-pad time and printed (``aggressor_phase_ui``) beside the one chosen (``model_aggressor_phase_ui``).

Measurement
-----------

The counted run sends about 180 bits (15 ns of words from the launch of word 0, plus 1.3 ns of flight). The samplers' outputs are read 100 ps after each rising edge of their clocks, which is inside the window where q is valid at every corner (``benches/dev/rx_sampler.sp``). The bits of both samplers from 8 ns on, in time order, are aligned with the sent stream by ``writepath.prbs.compare``, which reports the errors and the bits compared (at least 127). The eye at the DRAM sampler input is measured by ``writepath.eye.measure`` against the VREF node, from 8 ns on, with both aggressors at the chosen phase. Energy per bit is the mean power of the DQ path plus one eighth of the DQS path's, over the compared window, divided by 12 Gb/s. Each path's blocks draw from one supply a group (interpolator, divider and output registers, serialisers, driver slices), so the energy is also printed by group. A short run proves no low error rate, and ngspice's devices are silent in transient.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``errors``, ``bits``
     - bit errors and bits compared in the counted run
   * - ``eye_height_mv``, ``eye_width_ui``
     - eye at the sampler input in the counted run
   * - ``energy_pj_bit``, ``dq_power_mw``, ``dqs_power_mw``
     - energy per bit and the two paths' mean power
   * - ``energy_pi_pj_bit``, ``energy_clock_pj_bit``, ``energy_ser_pj_bit``, ``energy_driver_pj_bit``
     - energy per bit of each group of blocks, DQS at one eighth; they add up to ``energy_pj_bit``
   * - ``dq_code``, ``dqs_code``
     - interpolator codes of the counted run
   * - ``rtl_zq_pu_code``, ``rtl_zq_pd_code``, ``rtl_band``
     - ZQ codes and band that the RTL found around the corner's model
   * - ``strobe_offset_ui``
     - the strobes' mean offset from the eye centre in the counted run (positive: late)
   * - ``model_strobe_offset_ui``, ``model_beat``, ``strobe_offset_model_error_ps``
     - the model's strobe offset and beat at the RTL's codes, and the model's offset less the measured one
   * - ``model_reference_ps``, ``receiver_delay_ps``
     - the model's eye centre after its bit's far-end crossing, and the receiver deck's delay from the DQS crossing at the far pads to ``clk_rise``
   * - ``launch_to_pad_ps``, ``receiver_delay_lane_ps``
     - from the counted run, launch of word 0 to bit 0 at the near pad, and the receiver's delay in the lane
   * - ``aggressor_phase_ui``, ``model_aggressor_phase_ui``
     - aggressor phase after the victim at the near end, read back from the counted run and as chosen
   * - ``eye_least_height_mv``
     - least eye height over the central 0.40 UI around the eye centre
   * - ``model_eye_height_aligned_mv``, ``model_eye_height_worst_mv``
     - the aggressor-phase model's eye height (ideal 40 ohm sources) with aligned aggressors and at the chosen phase, scaled to VDD
   * - ``pulse_*``
     - the statistical model's pulse responses at the lane's ZQ codes: main, first pre- and post-cursor, the aggressors' largest cursor, and the superposition check against a PRBS stretch of the same run
   * - ``model_eye_height_mv``, ``model_eye_width_ui``, ``model_eye_least_height_mv``
     - the model's noise-free eye of the lane's bits, its aggressors at the lane's phase
   * - ``model_height_error_pct``, ``model_width_error_pct``, ``model_least_height_error_pct``
     - magnitude of the model's difference from the lane, in percent of the lane's figure
   * - ``cpu_seconds``, ``cpu_seconds_per_bit``
     - CPU time of the whole bench, and of the counted run per compared bit

Model against the lane
----------------------

Beside its own runs the bench makes the statistical model's pulse responses at the lane's ZQ codes (``writepath/pulses.py``: the twelve driver slices fed through kit inverters, the pads, the coupled channel, the terminations and the samplers' inputs, one transient) and builds the model's noise-free waveform of the lane's own bit streams, its aggressors at the lane's phase. The lane's eye extractor measures it as it measures the lane, and the bench prints the model's height, width and least height over 0.40 UI beside the lane's, with their differences (rows ``model_eye_height`` and ``model_eye_width``, at most 20 %). The model's eye here carries no serialiser phase offsets, because the lane runs no block decks of the interpolator, and no jitter or noise. The bench draws both eyes side by side (``eye_model.png`` in its run folder).

The DQS receiver drives the byte's spine on each of ``clk_rise`` and ``clk_fall`` (a 320 um track with eight sampler clock inputs, doc/datasheet.rst), with the lane's two samplers at the far end of one arm, where the clock comes last.

Run time
--------

The bench builds the corner's model from its own block runs, side by side where they do not depend on one another (the ZQ replica's curve, the DQS receiver's delay, the samplers' offsets and the channel's step responses beside the start point, the DAC by DC and the interpolator's block decks; then the pulse responses at the curve's ZQ codes), closes the RTL's loops around it in Icarus, and then runs one 8 ns clock run and the counted run (about 19.5 ns) one after the other. In the clean-clone CI run of commit 5840442, with the other bench corners sharing the machine, the whole bench took 27.1, 25.6 and 28.1 CPU minutes at tt, ss and ff, the RTL in Icarus 11, 11 and 12 CPU s, and the counted run 7.0, 6.4 and 7.4 CPU s per compared bit. doc/failures/lane-runtime.rst gives what the time is spent on.

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Bits
     - Eye height (mV)
     - Eye width (UI)
     - Least height over 0.40 UI (mV)
     - Model height, width error
     - Energy (pJ/bit)
     - ZQ codes (pull-up, pull-down), band
     - DQ code, DQS code
     - Strobe offset, measured and model (UI)
     - Aggressor phase, read back and chosen (UI)
     - CPU (min)
   * - tt
     - 0
     - 137
     - 135.8
     - 0.748
     - 90.2
     - 8.4 %, 10.8 %
     - 0.552
     - 50, 52, 1
     - 31, 43
     - 0.021, 0.005
     - 0.688, 0.688
     - 27.1
   * - ss
     - 0
     - 138
     - 122.2
     - 0.744
     - 84.9
     - 12.3 %, 15.7 %
     - 0.512
     - 99, 96, 2
     - 32, 35
     - 0.020, 0.008
     - 0.715, 0.688
     - 25.6
   * - ff
     - 0
     - 136
     - 147.5
     - 0.742
     - 87.8
     - 6.5 %, 9.5 %
     - 0.634
     - 27, 30, 2
     - 29, 47
     - 0.032, 0.005
     - 0.669, 0.688
     - 28.1

These are schematic results of the lane bench in the clean-clone CI run of commit 5840442 (``signoff run signoff/writepath.toml``), at the ZQ codes, band, DQ code and DQS code that the byte's RTL found around the corner's model; the model's errors are against its noise-free eye from the transistor pulse responses at the lane's codes. The measured strobe offset is the strobes' mean offset from the eye centre (positive: late); the measured strobe is later than the model's at the same codes by 1.37, 1.01 and 2.30 ps at tt, ss and ff, and the model puts every corner on the right beat (``model_beat`` 0, 0, 0).

Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation against the specification: once for ordinary operation, limits and mode changes and budgets (findings A1 to A7), and once more for the logic's sequences and the clocking at power-up (findings B1 to B6). No circuit was simulated for either review. The first landed lane was then rerun block by block at tt, ss and ff (findings C1 to C12), and the revised plan was reviewed once more by reading and hand calculation (findings R1 to R3). The landed corners work was then read and rerun once more (findings D1 to D9), and so were the closed corners together with the revised logic and model plan (findings E1 to E11). Each finding has a test or run that covers it. Where that test does not exist yet, the finding stands on the pending list (signoff/pending) under the key given.

Architecture findings
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - A1
     - DAC span set from the ramp at the ramp node. The ramp reaches the comparator input attenuated by C_series/(C_series + C_x), so 63 steps cover more than a quadrant and every boundary steps back (DNL about -6 LSB).
     - serious
     - Span set from the ramp at x: 0.195 VDD, 2.16 mV a step, about 84 degrees a quadrant. C_series at least 30 C_x.
     - ``pi`` at every corner, and at pi_wire_scale 2 in ``make wire2x`` (doc/wire2x.rst), printing the four boundary steps.
     - yes (``pi``; at ss with doubled loads the bench stops on its hold check, ``wire2x-pi-ss-hold``)
   * - A2
     - Quadrant rotation by switching the ramp clocks leaves a ramp node up to 150 mV off its new triangle, so a boundary crossing corrupts several UI of data.
     - serious
     - Ramp clocks never switched. Rotation after the comparators, pulse k to ring node k+q, retimed on a ring phase with no pulse in flight.
     - Code steps across each boundary while PRBS flows, printing the largest transient phase error and the bit errors.
     - no (``bench-boundary-step``)
   * - A3
     - Falling-segment crossings in odd quadrants double a common threshold error at each boundary. With a 1.85 ps gap a 1.7 mV error fails DNL.
     - serious
     - Boundary gap of about 4 LSB, tolerating 4.5 mV. Threshold loop error sigma at most 1 mV, slopes within 2 %, rise and fall delays within 2 ps.
     - ``pi`` at every corner, ``mismatch`` with 3 seeds, and a recorded ``pi`` run with 3 mV added to the threshold loop.
     - partly (``pi`` and ``mismatch`` in CI; the run with 3 mV on the threshold loop is not recorded)
   * - A4
     - Five binary ZQ legs give 4.8 to 5.7 % steps at ff, so the impedance can end at 44.7 ohm (pull-up) or 35.8 ohm (pull-down).
     - serious
     - Seven binary legs, about 1.4 % a step at ff.
     - ``zq`` at every corner, printing the codes and the step at the found code (at most 1.52 % at ff, on the pull-up); the lane runs at the codes that the RTL finds around its corner's ZQ curve.
     - yes
   * - A5
     - A code held 1.2 ns leaves about 20 % of a step unsettled, so a decoder slip that repeats a code reads DNL -0.8 and passes.
     - serious
     - Each code held at least 7 cycles and until the step residual is below 0.5 %, or the bench fails.
     - Extractor test with a repeated code (DNL -1), and a recorded ``pi`` run on a copy whose DAC repeats a tap.
     - partly (the extractor test with a repeated code is in tests/test_inl.py; the run on a copy whose DAC repeats a tap is not recorded)
   * - A6
     - Forcing ph0 low alone latches the pseudo-differential ring. A stop and release at code-dependent instants can return ``clk_div2`` 4 UI off.
     - serious
     - Ring stopped with ph0 low and ph180 high. Stop and release both chosen from one divide-by-four of I, retimed on the I or Ib edge farther from the pulse.
     - ``idle`` at 8 codes over a turn, starting from a stopped ring. The lane starts from a stopped ring on every run.
     - yes (``idle``, at the two codes with the least retiming margin)
   * - A7
     - The eye-height split counted crosstalk once, where each of two aggressors closes top and bottom.
     - minor
     - Eye-height target 80 mV with 40 mV of crosstalk booked.
     - ``lane`` at ss with both aggressors active.
     - yes (``lane``)

Logic and clocking findings
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - B1
     - Retracking probes both eye edges on the lane's own interpolator, so user words written during a probe are sent at a failing phase. No signal holds writes off.
     - serious
     - Retrack request and grant. Edges are probed only while the controller withholds writes, then the centre code is restored and settled before the lane is released.
     - ``logic`` case ``retrack``: 64 retracks from 0 to 105 C with user writes, every stored word checked and ``wr_ready`` low while granted.
     - yes
   * - B2
     - The code range spans 4 UI, so a sweep passes four eyes and the self-synchronising checker accepts each. Two skewed DQ of one byte can be trained one beat apart.
     - serious
     - Train with a pattern whose beat is fixed to the word and common to all lanes, and accept only the eye on that beat.
     - ``logic`` case ``skew``: eight lanes over 13 ps of skew trained on the one checker latency, every strobe within 4 ps of its eye centre.
     - yes
   * - B3
     - Nothing set the start phase of ``clk_div2`` or of the divide-by-four of I, so two lanes can start 4 UI apart.
     - serious
     - ``clock_divider`` and the divide-by-four in ``pi_quadrant`` have a reset, asserted while the ring is stopped. The divide-by-four must also be aligned to ``clk_core`` and every lane released on the same reference edge.
     - The lane asserts the reset on every run, ``idle`` starts from both power-up states of ``clock_divider``, and the ``logic`` cases ``band_slow``, ``band_fast`` and ``polarity`` release the lanes on one core edge and check one word latency for the byte.
     - yes
   * - B4
     - A code jump of 182 codes back after the sweep is taken by the injection-locked ring the short way, 74 codes forward, so the lane slips a whole turn (4 UI).
     - serious
     - Every code change is a walk in small settled steps, and the net turn is tracked so training returns to its original turn. The model keeps the turn.
     - ``logic`` case ``retrain`` (same positions and word latency after a second training), and every case fails on a code move of more than 4 codes. No transistor run of a large code walk was made.
     - yes
   * - B5
     - Idle stops only the FIFO read clock, so after an odd number of core cycles the pointers read the other entry and words leave 16 UI late.
     - serious
     - Both pointers stop for idle and restart in their reset relation once the ring has locked.
     - ``logic`` cases ``idle_odd`` and ``idle_even`` (37 and 38 core cycles), checking word latency after exit.
     - yes
   * - B6
     - No mode measures the ring's free-running speed, so a die cannot find its band on the chip, and every bench is given the right band.
     - serious
     - A start-up mode blocks the injection pulses, counts ``clk_div2`` against ``clk_core`` in each band and keeps the closest. The benches use the band that this logic selects.
     - ``logic`` cases ``band_slow`` and ``band_fast`` (bands at 0.88 and 1.12 times the model's speeds), and ``lane`` runs in the band that the logic finds around its corner's model.
     - yes

Findings from the first landing and the revised plan
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - C1
     - The 63-code span is 77 ps at tt and 87.8 ps at ss, so the tap-63 boundaries step back 9.4 ps at ss (DNL -8.2). The ramp's PMOS source runs out of headroom at 0.665 V, and the comparator delay depends on the input slope.
     - serious
     - Source and sink stacks with an slvt half beside the switch keep the source saturated over the whole swing. The span is held open loop; the DAC spans 0.188 VDD, 3.6 % short of the ramp. The comparator's falling-input inverter at 5 fins brought the two kinds of boundary within 1.1 LSB of each other at tt and ff and 2.7 LSB at ss (doc/failures/pi_quadrant-boundary-asymmetry.rst, attempt 4). The pi bench's direct boundary steps are +7.4 to +7.9 LSB at tt, +9.8 to +12.4 at ss and +5.8 to +7.0 at ff (schematic, CI run of this revision). A span loop on a replica is still to come.
     - ``pi`` at every corner, printing the four boundary steps. ``benches/dev/pi_front.sp`` at the seven corners.
     - partly (``pi-span-loop``)
   * - C2
     - A one-code step settles with a 3.1 ns time constant (DAC tap about 3.3 kohm into four series capacitors), so 0.5 % takes about 48 cycles.
     - serious
     - Two-stage buffer on ``dac`` with a feedback lead, and R_dc of 1.8 kohm. x settles to 0.5 % in 1.5 to 2.7 ns with the ramps held. In the whole interpolator the ramp pair's common-mode loop rang for 20 ns after every disturbance; its sense now reaches the sink through capacitors and settles in about a nanosecond (doc/failures/pi-hold-settling.rst). A one-code step then settles in 3.5 to 6.8 cycles at tt, 3.1 to 4.6 at ff and up to 10.8 at ss, where the DAC output rings for about 4 cycles. The pi bench's hold check still fails at tt and ss on a drift of under 0.4 uV a cycle after a boundary crossing.
     - ``pi`` prints the settling cycles of a one-code step and checks every hold. ``benches/dev/pi_dac_step.sp`` at seven corners.
     - partly (``pi-settling``)
   * - C3
     - Idle lets the ring run free. ``pi_ramp`` takes idle directly, the pulses stop before ``run`` falls, and ``clk_div2`` returns 4 UI off.
     - serious
     - ``pi_quadrant`` stops the ring first and drives ``ramp_stop`` one divided cycle later. On exit the ramps restart one divided cycle before the release. Each ramp pair takes ``ramp_stop`` at the clock a quarter period after its own, where a running ramp passes its mean, and sits at cm in idle with its source and sink running into cm, so it restarts centred (doc/failures/interpolator-odd-quadrant-start.rst, pi_ramp-restart.rst).
     - ``idle`` at every corner. ``benches/dev/interpolator_start.sp``.
     - yes (``idle``)
   * - C4
     - The first plan's benches need about 8,750 CPU minutes against 960 in CI.
     - serious
     - Composite ``pi``, start point settled once in a replica deck and loaded by ``.ic``, 922 interpolator devices instead of 1,166 (854 before the ramp restart of C3 added 68), ``drift`` and ``mismatch`` outside CI until they fit.
     - Every bench prints ``cpu_seconds``. doc/benches.rst tables them from the CI run.
     - yes
   * - C5
     - The band table is wrong at ff, and a ring locked half a period off is never detected.
     - moderate
     - Bands re-centred (one within 5 % at the seven corners of the ring deck). Each bench measures the bands in its own run. A wrong-polarity check stops and releases the ring and latches ``fault``.
     - The start point of every interpolator bench prints the band speeds. ``benches/dev/interpolator_polarity.sp``. ``logic`` cases ``band_slow`` and ``band_fast`` (rings at 0.88 and 1.12 times the model's speeds, the band nearest 3 GHz kept).
     - partly (``pi-polarity-sequence``)
   * - C6
     - The lane looked up band, launch-to-pad, receiver delay and bias start by corner name, so a crossed corner or ``--at pi_wire_scale=2`` failed or reused tt values.
     - moderate
     - No value is keyed by corner name. The lane builds its corner's model from its own block runs and takes its codes from the RTL around it, its aggressors are timed from the pulse run's pad delay at the corner, and the start point gives band and bias levels.
     - ``make crossed``: the interpolator benches' shortest cases and the lane's clock run at four crossings, all completed (doc/crossed.rst); at ff devices with the slow passives one boundary hold of the ``pi`` decks was not settled. ``make wire2x``: the lane and every other interpolator bench at ``pi_wire_scale=2`` at tt, ss and ff (doc/wire2x.rst), with 0 errors at every corner. The lane's PRBS run at the crossings is not run.
     - partly (``crossed-corners``, ``crossed-ff-slow-passives-hold``)
   * - C7
     - The aggressors always switched with the victim, the worst phase for width but not for height.
     - moderate
     - The lane finds the aggressor phase that closes the height most from a linear model of the channel and prints the eye there.
     - ``lane`` at every corner, printing ``aggressor_phase_ui``.
     - yes (``lane``)
   * - C8
     - VREF's filter started at 0 V under ``uic``.
     - minor
     - ``.ic`` on every bench filter.
     - ``lane``
     - yes (``lane``)
   * - C9
     - Comparator rise and fall delays differ by 2.9 ps at equal slope.
     - minor
     - Head and foot devices doubled and the threshold replica trips at a copy of the second stage. The falling input runs through the comparator's inverter and the rising one through its pass gate; with a minimum inverter the falling input came 3.0 ps (tt), 5.7 ps (ss) and 2.0 ps (ff) later, and with 5 fins -0.62, +1.38 and -1.08 ps (schematic, ``benches/dev/pi_comparator_delay.sp``). The two kinds of boundary step then differ by under 1.1 LSB at tt and ff and 2.7 LSB at ss (doc/failures/pi_quadrant-boundary-asymmetry.rst, attempt 4).
     - ``benches/dev/pi_comparator_delay.sp`` at tt, ss and ff (``make dev-decks`` runs it at tt). ``pi`` boundary steps.
     - yes
   * - C10
     - DQS duty at the DRAM side is 51 to 52 %.
     - minor
     - Not traced yet.
     - ``lane`` with the DQS duty printed.
     - no
   * - C11
     - The lane's ZQ search returns code 127 without a word when 40 ohm is out of reach.
     - minor
     - The ZQ logic's time-out flag, with the reset code kept.
     - ``logic`` case ``zq_out_of_range`` (2000 ohm: time-out flag, codes 52 kept, no code reported), and ``zq`` runs the same case on transistors at every corner.
     - yes
   * - C12
     - Quadrant and polarity were retimed by an 18-stage inverter chain, and the blanking dropped a real pulse.
     - moderate
     - Both chains are gone. Each injection path passes a pulse only in its own node's quarter period, and the quadrant register is clocked from ph0. The pi bench now counts the injection pulses at each boundary: at tt and ff none is lost or doubled but pulses are cut to 0.57 and 0.53 of their width, and at ss one pulse is lost at each boundary into an odd quadrant (doc/failures/pi_quadrant-boundary-polarity.rst).
     - ``pi`` direct boundary steps and pulse counts at every corner. ``benches/dev/interpolator_boundary.sp``.
     - partly (``pi-boundary-pulse``)
   * - R1
     - A boundary step of +1 LSB nominal fails ``pi_dnl_mismatch`` in most three-seed runs once a common error of 1.2 mV is added.
     - serious
     - Nominal steps of +3 to +6 LSB (reached open loop at tt and ff, +12 at ss). The DAC buffer adds about 5 mV sigma of common offset, which a span loop that cancels the common error must absorb.
     - ``mismatch`` with three seeds, in CI.
     - yes
   * - R2
     - Idle retiming measured its margin from the clock edge, not from where the retimed command lands.
     - serious
     - ``run`` is retimed on I, Q, Ib or Qb, chosen from the quadrant bits and the upper half of the DAC level, at least 132 ps from the ph0-path pulse at code 0 (tt, ss, ff).
     - ``idle`` at every corner, printing the margin at the two codes with the least of it.
     - yes (``idle``)
   * - R3
     - The budget was below its own floor and booked no settling for the span control.
     - serious
     - Start point settled once a bench in a replica deck and loaded by ``.ic``, ``minutes`` set for every bench, ``mismatch`` forked by the bench.
     - CI time and each bench's ``cpu_seconds`` (doc/benches.rst).
     - yes

Findings from the corners work
------------------------------

The landed design after the interpolator's second pass was read block by block again, its clean-clone CI was rerun, ``make mismatch`` was run once at tt, the ``pi`` bench's settling fit was fed synthetic drifts, and 16 fixed codes were simulated at ss in decks that share no code with the project (findings D1 to D9).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - D1
     - The ``pi`` hold check fitted the couplers' level with one decay capped at 0.995 a cycle, so a steady drift of 0.26 to 0.40 uV a cycle read as 2.45 to 3.77 % of a step still to settle, and the bench stopped at tt and ss on a disturbance of about 0.003 LSB of phase. ``mismatch`` exited on the same check.
     - serious
     - Settling judged on the ring phase: a fit of a level, a steady drift and one decay on three-cycle means, the decay left plus the drift over another hold below 0.1 LSB (doc/failures/pi-hold-settling.rst). The largest time step is a 167th of the input period, so the grid no longer puts a three-cycle pattern on the edges.
     - ``pi`` and ``mismatch`` in CI, printing ``hold_remaining_max_lsb``: 0.031, 0.053 and 0.071 LSB at tt, ss and ff, 0.051 LSB over the mismatch seeds (CI run of 87fa48a). The slow ring of the phase at ff was the bias loop of ``pi_bias``, now compensated by 2 pF. Tests of the fit with a known drift, a known decay, a slow decay and the three-cycle pattern (tests/test_pi.py).
     - yes
   * - D2
     - INL came from the composite phases at the boundaries while DNL took the direct steps, about 1 LSB apart.
     - moderate
     - One table: each quadrant's composite phases moved by a correction running linearly from the disagreement at its first code to that at its last, so every boundary step is the direct one (``pi.spliced``). The disagreement is printed.
     - ``pi`` prints ``composite_direct_max_ps`` and takes ``dnl_min_lsb`` and ``inl_max_lsb`` from the spliced table. Test with known steps.
     - yes
   * - D3
     - The DAC buffer's offset (5.1 mV sigma) is common to every tap and moves the even and odd boundaries apart by about 4.5 LSB a sigma.
     - serious
     - Input pair as stacks of two 256-fin devices and mirror as stacks of four 32-fin devices: 1.16 mV sigma at tt, 1.18 at ss, 1.15 at ff by adding each device's own shift in quadrature (``benches/dev/pi_dac_offset.sp``, doc/failures/pi_dac-offset.rst).
     - ``mismatch`` prints ``dac_offset_sigma_mv`` from 30 seeds of DC runs: 0.94 mV (CI run of 87fa48a). The common ramp current that ``pi_bias`` sets acts the same way; with its feed as four units the worst seed's INL is 7.50 LSB against 9.34 before (doc/failures/pi_bias-mismatch.rst).
     - yes
   * - D4
     - Lock was known only at -20 % (fails) and +18 % (holds), with about 15 % sigma of ring current; a mismatch seed lost lock.
     - serious
     - Lock measured against the ring's own speed at a fixed 3 GHz injection: -34.8 to +36.6 % at tt, -32.8 to +18.1 % (the deck's largest shift) at ss, -37.9 to +43.2 % at ff. The ring reference in ``pi_bias`` is four units (80 uA), which brings the speed sigma from 8.6 to 6.8 % at tt and 12.9 to 9.8 % at ff (doc/failures/pi_ring-lock-range.rst). With ``pi_quadrant``'s injection windows a ring 13 % fast still slipped at a boundary, so the bands are now 6, 7, 8 and 9 units and the nearest lies within about 6 % of 3 GHz (doc/failures/pi-mismatch-seeds.rst).
     - ``benches/dev/pi_ring_lock_offset.sp`` and ``pi_ring_shift.sp``; each ``mismatch`` seed prints its band speeds and lock: all three seeds kept lock through the four boundaries (CI run of 87fa48a).
     - yes
   * - D5
     - Both quadrant bits change at 127/128 and 255/0 and are sampled on ``ph0``, so a skew between them gives a cycle of a third quadrant.
     - moderate
     - Quadrant bits Gray-coded at the interpolator's port, one bit changing at every boundary (doc/failures/pi_quadrant-quadrant-bit-skew.rst); the logic must send them so (doc/logic.rst).
     - ``pi`` boundary decks drive the Gray bits through ``codes.quadrant_bits``; test that every boundary changes one bit.
     - yes
   * - D6
     - ``drift`` held codes 32 and 63 in quadrant 0 on loads unlike the lane's, only at the pads, outside CI.
     - moderate
     - DQ at 63 and 127 against DQS at 32 on the lane's paths and loads, at the pads (the row) and at the sampler inputs (for the model).
     - ``drift`` in CI at tt, ss and ff (datasheet, Held-code drift).
     - yes (``drift``)
   * - D7
     - ``idle`` started its long case from the running point, compared a run with itself, and did not check that ph0 and the ramps stop.
     - serious
     - Idle levels from an idle replica, the long idle started from them with idle asserted, settled reference runs at the same codes, ph0 edges and ramp movement checked while idle.
     - ``idle`` in CI: the ramps move at most 1.86 mV while stopped, with no ph0 edge, and the phase error 15 ns after exit is at most 0.157 ps (CI run of 87fa48a). Each ramp pair now stops one gate after the edge where a running ramp passes its mean (doc/failures/idle-ramp-stop-level.rst).
     - yes
   * - D8
     - The interpolator benches' CPU left no room for the logic and model benches within 120 minutes.
     - serious
     - Budget re-set from measured costs; ``drift`` and ``mismatch`` in CI, ``mismatch`` with one deck a boundary without the one-code step. The lane, whose decks depend on one another, keeps its priority while every other bench runs four decks at a time at nice 10; the lane's second clock run is gone and the drift decks are 0.5 ns shorter.
     - CI time and each bench's ``cpu_seconds`` (doc/benches.rst): 62 minutes and 464 CPU minutes in the clean-clone run of commit 87fa48a, against 95 minutes aimed for.
     - partly (``ci-time``, ``drift-cpu``, ``mismatch-cpu``)
   * - D9
     - The ring's outputs are not in exact quadrature (ph180 1.85 ps early at ss).
     - minor
     - The model takes the serialiser's per-phase offsets from the corner's block runs.
     - ``blocks`` printing the four phase offsets (``phase_offset_ph0_ps`` to ``phase_offset_ph270_ps``) from the whole-interpolator decks of the model, which take them into the timing margin.
     - yes (``blocks``)

Findings from the closed corners and the logic and model plan
-------------------------------------------------------------

The landed design with its corners closed was read as a designer reads it at a review (every netlist, the deck builders, the lane and drift benches, the eye extractor), its clean-clone CI was rerun, and the revised Logic and Model sections of the plan were reviewed by reading and hand calculation (findings E1 to E11). E7, E8 and E10 bind the logic, and the ``logic`` bench covers them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - E1
     - Every interpolator deck, the lane's included, held twelve slow-loop nodes of each interpolator at their start levels through ideal switches that stayed in the deck.
     - serious
     - The switches are gone and no transient runs with ``uic``. Newton finds no operating point on these decks, so each deck first solves its start by ngspice's pseudo-transient with the ``.ic`` nodes held by sources and writes every node's level; the transient then runs in a deck of the bench's circuit alone, whose own operating point holds those levels by ``.ic`` and lets them go at time zero (doc/failures/bench-start-levels.rst, doc/failures/bench-operating-point.rst).
     - ``ramp_bias`` within 0.59, 0.58 and 0.70 mV of its start 20 ps after time zero at tt, ss and ff (copies of the lane's clock deck); ``pi``, ``lane`` and ``idle`` at tt gave the switched decks' figures within 0.01 LSB, 0.7 mV of eye height and 0.007 ps of idle error (runs of the change alone); every bench in the CI run of 15e4651.
     - yes
   * - E2
     - ``dqs_receiver``'s 8-fin clock outputs, sized for one sampler, let the skew at the sampler inputs move 9.1 to 10.6 ps with a byte's load.
     - serious
     - A three-stage tapered slvt buffer on each output, a 16-fin tail, a first inverter that switches where the amplifier output is steepest, and a byte's 320 um spine with eight sampler clock inputs on each output, carried by the lane, ``drift`` and ``blocks`` (doc/failures/dqs_receiver-byte-load.rst).
     - ``drift`` prints the sampler-input drift: 3.57 and 2.25 ps at tt and ff in the CI run of 15e4651, 5.46 ps at ss in the bench rerun alone on 4ee206a; the 5 ps aim is missed at ss (``dqs-receiver-drift-aim``).
     - yes
   * - E3
     - ``pi_bias``'s feed switch replica ran at more than twice the ramp switch's current a fin, and the ring's copy was lvt.
     - moderate
     - Feed switch 16 slvt fins, ring switch 20 slvt fins; ``benches/dev/pi_bias_feed.sp`` puts the feed within 0.75 % of the ramp source a unit at ss (4.1 % before) and within 0.14 % at tt and ff (doc/failures/pi_bias-feed-copy.rst).
     - ``benches/dev/pi_bias_feed.sp`` at tt, ss and ff; ``pi`` at ss in the CI run of 15e4651: boundary steps +9.64, +6.98, +9.60, +6.91 LSB against +12.39 to +9.63 before; ``mismatch`` worst INL 7.33 LSB against 7.50.
     - yes
   * - E4
     - The eye's height at its best phase and its width at VREF can both pass while a 70 mV by 0.40 UI box fails.
     - moderate
     - The eye extractor also gives the least height over the central 0.40 UI around the eye centre.
     - ``lane`` prints ``eye_least_height_mv`` (94.8, 85.1 and 94.5 mV at tt, ss and ff in the CI run of 15e4651) and the model's ``model_eye_least_height_mv``; tests of a diamond eye.
     - yes
   * - E5
     - 248 of 256 codes in ``pi`` are measured with the DAC replaced by a source through its DC resistance.
     - minor
     - The model's own table, built from block runs by its equations, printed against the bench's table.
     - ``pi`` prints ``model_table_max_diff_lsb`` and ``model_table_rms_diff_lsb`` at every corner: 0.28 and 0.12, 0.29 and 0.12, 0.33 and 0.13 LSB at tt, ss and ff in the CI run of 15e4651.
     - yes
   * - E6
     - The composite sweeps were never run at ss and 0 C, where the ramp source's headroom is least.
     - moderate
     - ``make crossed`` to run the ``pi`` composite at ss cold once.
     - not run yet
     - no (``crossed-pi-composite-ss-cold``)
   * - E7
     - Band search leaves each divider in either state and can relock a ring half a period off, so the byte's lanes come out up to a turn apart.
     - serious
     - Every interpolator reset with its band kept and released on one reference edge after band search.
     - ``logic`` cases ``band_slow`` and ``band_fast``: band search, release, then training of the byte on one word latency. With the rings' reset after band search left out (a copy of the logic, not kept), ``band_slow`` fails.
     - yes
   * - E8
     - A 256-code sweep from code 0 cuts a window that lies across its start and never exercises the centre's carry.
     - serious
     - A sweep of 320 codes from a failing code, turn and code held as one number, the centre computed with its carry.
     - ``logic`` case ``wrap`` (lane 0's window across codes 255 to 0, centre within 3 codes of the model's reference search) and the planted fault ``training-carry``, which the ``wrap`` case catches.
     - yes
   * - E9
     - Training at 105 C against a ramp that starts at 0 C spends the whole drift at once.
     - serious
     - Each ramp direction trained at its own start temperature.
     - ``blocks`` prints ``margin_rising_ui`` and ``margin_falling_ui``, each ramp trained by the RTL at its start: 0.429 and 0.435; 0.462 and 0.465; 0.396 and 0.398 UI at tt, ss and ff in the CI run of 5840442.
     - yes
   * - E10
     - Training centres in code space, so a window that holds a +12 LSB boundary is centred about 7 ps off, and a retracking step across it moves 16 ps.
     - serious
     - The DQS code is walked within its quadrant to keep the byte's centres at least 8 codes from a boundary where the spread allows, and a retracking step across a boundary takes the boundary's step in the model.
     - ``logic`` case ``boundary`` (the DQS walked within its quadrant, at least as many lanes clear as in the model's reference search); ``blocks`` prints each lane's RTL code and distance to the nearest boundary, with the model's codes now absolute (the DQ-to-DQS relation from the pulses and the receiver's delay).
     - yes
   * - E11
     - ZQ at ss found codes 123 and 121 of 127, 1.3 % of impedance from the end of the range.
     - serious
     - A base leg of 24 units on each side, always on, so the binary legs cover only the spread (doc/failures/driver_slice-zq-range.rst).
     - ``zq`` prints the distance to each end of the range at every corner: at least 10.9 % (ss) in the CI run of 15e4651, and DC sweeps put every crossing of ``make crossed`` at 16 % or more.
     - yes

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - L1
     - The logic drove code[5:0] onto the DAC taps in every quadrant, so the phase ran backwards in quadrants 0 and 2.
     - serious
     - ``code_walk`` reverses the tap in even quadrants.
     - Every interpolator deck takes its pins from the RTL; ``logic`` case ``code_map``.
     - yes
   * - L2
     - The interpolator had no ``inj_block`` input, so the band search counted locked rings at 3 GHz and kept band 0.
     - moderate
     - ``pi_quadrant`` shuts injection and disarms the polarity check while ``inj_block`` is high.
     - ``blocks`` row ``band_blocked``; pytest ``test_ports``.
     - yes
   * - L3
     - doc/logic.rst claimed a turn of FIFO room either side of the release phase, which only the testbench placed mid-window; INL's line was unstated.
     - minor
     - Claim withdrawn, the release phase stated as unmeasured; INL's line named.
     - None: documents only.
     - no

Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation against the specification: once for ordinary operation, limits and mode changes and budgets (findings A1 to A7), and once more for the logic's sequences and the clocking at power-up (findings B1 to B6). No circuit was simulated for either review. Each finding has a test or run that covers it. Where that test does not exist yet, the finding stands on the pending list (signoff/pending) under the key given.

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
     - ``pi`` at every corner and at pi_wire_scale 2, printing the four boundary steps.
     - no (``bench-pi``)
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
     - no (``bench-pi``, ``bench-mismatch``)
   * - A4
     - Five binary ZQ legs give 4.8 to 5.7 % steps at ff, so the impedance can end at 44.7 ohm (pull-up) or 35.8 ohm (pull-down).
     - serious
     - Seven binary legs, about 1.4 % a step at ff.
     - ``zq`` at every corner, printing the codes and the step at the found code. The lane's own ZQ search prints its codes now.
     - partly (lane search only; ``bench-zq``)
   * - A5
     - A code held 1.2 ns leaves about 20 % of a step unsettled, so a decoder slip that repeats a code reads DNL -0.8 and passes.
     - serious
     - Each code held at least 7 cycles and until the step residual is below 0.5 %, or the bench fails.
     - Extractor test with a repeated code (DNL -1), and a recorded ``pi`` run on a copy whose DAC repeats a tap.
     - no (``bench-pi``)
   * - A6
     - Forcing ph0 low alone latches the pseudo-differential ring. A stop and release at code-dependent instants can return ``clk_div2`` 4 UI off.
     - serious
     - Ring stopped with ph0 low and ph180 high. Stop and release both chosen from one divide-by-four of I, retimed on the I or Ib edge farther from the pulse.
     - ``idle`` at 8 codes over a turn, starting from a stopped ring. The lane starts from a stopped ring on every run.
     - partly (lane start-up only; ``bench-idle``)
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
     - Logic case that writes user words while a retrack falls due and checks every stored word.
     - no (``logic-retrack-grant``)
   * - B2
     - The code range spans 4 UI, so a sweep passes four eyes and the self-synchronising checker accepts each. Two skewed DQ of one byte can be trained one beat apart.
     - serious
     - Train with a pattern whose beat is fixed to the word and common to all lanes, and accept only the eye on that beat.
     - Byte case with 13 ps of lane skew, checking the beat of every DQ.
     - no (``logic-byte-beat``)
   * - B3
     - Nothing set the start phase of ``clk_div2`` or of the divide-by-four of I, so two lanes can start 4 UI apart.
     - serious
     - ``clock_divider`` and the divide-by-four in ``pi_quadrant`` have a reset, asserted while the ring is stopped. The divide-by-four must also be aligned to ``clk_core`` and every lane released on the same reference edge.
     - The lane asserts the reset on every run. A divider run from both power-up states and a byte case are still to come.
     - partly (``byte-divider-release``)
   * - B4
     - A code jump of 182 codes back after the sweep is taken by the injection-locked ring the short way, 74 codes forward, so the lane slips a whole turn (4 UI).
     - serious
     - Every code change is a walk in small settled steps, and the net turn is tracked so training returns to its original turn. The model keeps the turn.
     - Logic case with repeated training, checking word latency. A transistor run of a large code walk.
     - no (``logic-code-walk``)
   * - B5
     - Idle stops only the FIFO read clock, so after an odd number of core cycles the pointers read the other entry and words leave 16 UI late.
     - serious
     - Both pointers stop for idle and restart in their reset relation once the ring has locked.
     - Logic cases with odd and even idle lengths checking word latency.
     - no (``logic-idle-fifo``)
   * - B6
     - No mode measures the ring's free-running speed, so a die cannot find its band on the chip, and every bench is given the right band.
     - serious
     - A start-up mode blocks the injection pulses, counts ``clk_div2`` against ``clk_core`` in each band and keeps the closest. The benches use the band that this logic selects.
     - Logic case on the model with a slow and a fast ring, and the lane run with the band the logic found.
     - no (``logic-band-search``)

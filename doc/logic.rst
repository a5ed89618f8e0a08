Logic
=====

The logic serves one byte of eight DQ lanes and one DQS. It runs on ``clk_core`` (750 MHz) with a 16-bit word a lane a cycle, and on each lane's own ``clk_div2`` (1.5 GHz), the lane's interpolated clock divided by two. It is synthesisable SystemVerilog under ``rtl/``, one module a file, with ``write_byte`` at the top. Every signal that crosses between ``clk_core`` and a ``clk_div2`` goes through the lane's FIFO or a two-flop synchroniser.

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - ``write_byte``
     - top level: registers, ZQ, band search, the sequencer, the DQS code and eight lanes; one register drives every ``pi_rst`` bit, so all lanes are released on the same core edge
   * - ``lane_fifo``
     - two 16-bit entries written on ``clk_core``, read as two bytes into the 8-bit output register on ``clk_div2``; the read side starts half a word behind the writes after each release
   * - ``prbs7``
     - x^7 + x^6 + 1, sixteen bits a core cycle, bit 0 sent first, a fixed seed a lane; every generator starts at reset and advances on the same cycles
   * - ``prbs_check``
     - the sent words delayed by ``CHECK_LATENCY`` against the sampled words, with a probe counter for training and a total counter for the registers
   * - ``code_walk``
     - a position register (turn and code as one signed 12-bit number) walked to a target in steps of at most 4 codes, with the settle count after each step; the interpolator's select word for the code comes from its own register (see Outputs to the interpolators)
   * - ``lane_train``
     - one lane's sweep, edges and centre, and its retracking
   * - ``byte_train``
     - the sequencer: the byte's training and DQS walk, retracking requests and grants, idle and wrong-polarity recovery
   * - ``band_search``
     - the free-running count of every band and the release of the byte
   * - ``zq_cal``
     - the ZQ search against the replica and comparator, documented with the ``zq`` bench
   * - ``regs``
     - the register map

Outputs to the interpolators
----------------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Carries
   * - ``dq_code``
     - 8 x 8
     - each lane's select word: [7:6] the quadrant code[7:6] Gray-coded onto ``quad1 quad0`` (00, 01, 11, 10), [5:0] the DAC tap onto ``tap5..tap0``, which is 63 - code[5:0] in quadrants 0 and 2 and code[5:0] in quadrants 1 and 3
   * - ``dqs_code``
     - 8
     - the DQS interpolator's select word, as ``dq_code``
   * - ``band``
     - 2
     - the ring band of every interpolator
   * - ``inj_block``
     - 1
     - ``inj_block`` of every interpolator: high through the band search, which shuts every injection path and disarms the wrong-polarity check, so the rings run free
   * - ``pi_idle``
     - 1
     - idle of every interpolator
   * - ``pi_rst``
     - 9
     - the rst of each DQ interpolator, bit 8 the DQS one

The code itself (position modulo 256) is held only inside the logic and read back in the ``POSITION`` and ``DQS`` registers.

Data path
---------

The FIFO entry written at a core edge is read on the next two ``clk_div2`` edges that follow the core edge by the lane's phase, low byte first, so a word is launched as bits 16k to 16k+15 of the lane's stream. The read of an entry stays between its write and its overwrite as long as the lane's ``clk_div2`` lags its core edge by 0 to 2 ns. Where the transistor interpolator's release phase lies within that window is not measured by the project's benches. A code never moves more than 4 codes at a time, so the read clock never jumps behind the FIFO's back.

In pattern mode (training, retracking, or ``user_mode`` clear) each lane sends its PRBS7 stream. In user mode the lane sends ``wr_data`` while ``wr_ready`` is high and zeros when no word is offered. The checker compares the sampled word of every core cycle with the PRBS word sent ``CHECK_LATENCY`` cycles earlier (8 cycles, which is the testbench's strobe latency of 6 plus the input register and the compare), only for words that were sent in pattern mode. A bit that arrives a beat early or late is therefore an error, and a lane can pass only on the beat that the byte's latency fixes.

Register map
------------

The registers are listed in the datasheet, section Registers.

Sequences
---------

Start-up
^^^^^^^^

Reset (``rst_n`` low, asserted asynchronously and released on a core edge) puts every code at the DQS start code, holds every ``pi_rst`` bit, so the rings are stopped and both dividers of every interpolator are reset, holds the FIFO pointers in their reset relation and drives ``dq_word`` low. The start-up order is ZQ, band search, then training (``zq_start``, ``band_start``, ``train_start``). Band search releases the byte, and training can start only after a release.

ZQ
^^

``zq_cal`` searches the pull-up against the external resistor and then the pull-down against the pull-up copy, each as a 7-step SAR and 8 single steps (15 comparator decisions a phase). Where the comparator never changes its decision in the single steps, the search stops with the time-out flag and puts the reset code 52 back on both sides. The ``ZQ`` register then holds the reset codes and ``STATUS`` shows ZQ done with the time-out set, which marks that no code was found.

Band search
^^^^^^^^^^^

``inj_block`` is raised and ``pi_rst`` released, so every ring runs free: the interpolator's ``inj_block`` pin shuts its injection paths and disarms its wrong-polarity check, and the ``blocks`` bench runs this sequence on the transistor interpolator and divider against the bare rings' speeds (row ``band_blocked``). For each band in turn the logic waits 64 core cycles and then counts, over 1024 core cycles, the toggles of bit 3 of a counter on lane 0's ``clk_div2``, brought into ``clk_core`` by two flops. A ring at 3 GHz gives 256 toggles. The band whose count is nearest 256 is kept (the lower band on a tie). Then every ``pi_rst`` bit is raised, ``inj_block`` falls while the rings are stopped, and after 8 core cycles all nine ``pi_rst`` bits fall on one core edge. A ring that went from free running back to injection without this reset would keep its divider in either state and could relock half a period off, which puts its lane up to a turn away from its neighbours.

Training
^^^^^^^^

A training walks the DQS code to its start code and trains the eight DQ lanes together. Each lane follows the model's reference search step by step:

#. The lane walks to the sweep start, the DQS code minus 160, and probes it. A pass there fails the training, because the sweep must start outside a window.
#. It sweeps 320 codes in steps of 4, a probe at each, with turn and code held as one position, so a window across the sweep's start or across codes 255 to 0 is found whole. The longest run of passing probes is the window (the first on a tie). No pass, or a window that reaches the end of the sweep, fails the training.
#. The upper edge is found by single steps down from 3 codes above the window's highest pass, the lower edge by single steps down from 1 code below its lowest pass, 3 steps each at most.
#. The lane walks to the centre, (first + last) >> 1 on the signed position, so the carry into the turn is kept where the window wraps past code 255.

A probe walks to its position, waits the settle count after every step, waits 12 more core cycles so that the words sent at the new code have reached the checker, clears the probe counter and passes when ``PROBE`` words bring no error.

With ``dqs_walk`` set, the DQS code is then walked within its quadrant. Each of its 64 codes is scored by moving every lane's centre by the same number of codes and counting the lanes at least 8 codes from a quadrant boundary, then by the smallest distance, then by the shortest walk, and the best is kept (the lowest code on a tie). Where the DQS moves, the lanes are trained again from the new sweep start. The reference search moves the centres through the phase table rather than in code space, so the two can choose DQS codes several codes apart, with every lane centred either way. A lane that cannot be kept clear stays where the score leaves it, and ``blocks`` books its code-space error and boundary step in the margin.

Retracking
^^^^^^^^^^

With ``retrack_enable`` set and the byte trained, ``retrack_req`` rises every ``RETRACK`` core cycles and ``wr_ready`` falls at the same edge. The lanes probe only once ``retrack_gnt`` is high. Each lane follows its lower edge (outward while it passes, inward until it passes), then its upper edge, and then walks to its centre moved by at most one code toward the centre of the new edges, settles and holds. A lane whose edge is not found within 256 probes keeps its code and its edges, and ``STATUS`` marks it lost. ``retrack_req`` then falls, and writes resume once the controller drops the grant.

Idle
^^^^

Setting ``idle`` in user mode marks the next two words unchecked and drops ``wr_ready``, then raises ``pi_idle``. While ``pi_idle`` is high the FIFO's write pointer and every PRBS generator stand still, and the ring's stop freezes the read side, so both pointers keep their relation through an idle of any number of core cycles. Clearing ``idle`` lowers ``pi_idle`` and the logic waits ``IDLE_SETTLE`` core cycles (16 ns at the reset value) for the ring to lock before writes resume. The two words before the stop are not checked, because the ring can stop between the two halves of a word.

Wrong polarity
^^^^^^^^^^^^^^

A rising ``pi_polarity_fault`` bit, synchronised by two flops, is booked in ``STATUS`` and withholds writes. The logic raises that lane's ``pi_rst`` for 8 core cycles, which puts its code back to the DQS start code and resets its dividers and its FIFO read side, releases it on one core edge, waits 8 core cycles and trains the lane alone around the present DQS code.

Testbench
---------

``python3 -m writepath logic`` runs the cases below in Icarus under cocotb, each as a short simulation of its own with a fixed seed, two at a time. It reads the model description ``tests/cases/model_tt.json`` (written at tt by ``python3 -m writepath blocks``) through ``writepath.logic_model``. ``tb/tb_write_byte.sv`` holds the clocks, the controller (user writes, grants and the check of every stored word) and one ``tb/tb_lane.sv`` for each DQ lane.

A lane's ``clk_div2`` rises at e * 666.667 ps + 1 ns + phase(position, T) - phase(32, 25 C), with e counted from time zero, so the release phase sits in the middle of the FIFO's window. That release phase is the bench's own choice, not the interpolator's. The bench decodes each select word into the interpolator's code by the interpolator's own map, and tracks each lane's position from these codes, the short way round, and counts any move of more than 4 codes. It holds ``clk_div2`` low while ``pi_rst`` is high, drops its edges while ``pi_idle`` is high, and runs it free at half the band's frequency from a fixed-seed phase while ``inj_block`` is high. A lane that goes back to injection without a reset comes back 0 or 333 ps and 0 or 167 ps late. Strobe n of the DRAM takes bit n + beat of the lane's stream and flips it with the model's error probability at the residual offset. Sixteen strobes make a word, returned on ``sampled`` 6 core cycles later. The bench sets phase, beat and error threshold only when a code, the temperature or a mode changes.

``writepath.logic.close_loops`` runs ZQ, band search and the byte's training around a description at one temperature and, where ``ramp_to`` is given, one retrack for each of ``intervals`` temperature steps. It returns the ZQ codes, the band, the DQS code, the trained positions and codes, the ramp's positions, each lane's last window and the (position, passed) trace of each lane's last sweep, and raises ``LogicError`` where training ends without codes.

Cases
-----

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - ``reset``
     - every output of ``write_byte`` is 0 or 1 during and after reset (``reset_unknown_outputs``), and every ``pi_rst`` bit is held
   * - ``zq``
     - ZQ ends without time-out on the codes where the model's curve changes its decision, for both phases
   * - ``zq_out_of_range``
     - with a 2000 ohm resistor the search times out and keeps the reset codes 52
   * - ``band_slow``, ``band_fast``
     - the bands at 0.88 and 1.12 times the model's speeds: the counts within 2 of the expected, the band nearest 3 GHz kept (not the model's own), then the byte trains with every lane error-free at the one checker latency and every user word stored at the controller's one latency
   * - ``skew``
     - eight lanes with the model's skews (13 ps span) trained, every strobe within 4 ps of its eye centre, then the same-latency checks
   * - ``wrap``
     - a DQS code at which lane 0's window lies across codes 255 to 0, trained without the DQS walk: the window reported across the turn and the centre within 3 codes of the model's reference sweep
   * - ``boundary``
     - a DQS code at which the middle lane's window holds a quadrant boundary: the DQS walked within its quadrant and at least as many lanes 8 codes clear as in the model's reference search
   * - ``retrack``
     - trained at 0 C, then 64 retracks up to 105 C with user writes: every stored word right, ``wr_ready`` low while granted, at most one code a retrack, codes moved, no lane lost
   * - ``retrain``
     - a second training ends on the same positions (within 2 codes) and the same-latency checks hold
   * - ``idle_odd``, ``idle_even``
     - ``pi_idle`` high for 37 and for 38 core cycles, then the same-latency checks
   * - ``prbs_error``
     - one bit flipped by the bench in lane 3's sampled words is counted exactly once, on that lane alone
   * - ``reset_in_training``
     - reset in the middle of a training clears every status bit, then start-up and training complete with the same-latency checks
   * - ``polarity``
     - a wrong-polarity flag on lane 5 resets that lane alone, is booked, and the lane is retrained onto its old position with the same-latency checks
   * - ``code_map``
     - with the rings held, every code 0 to 255 written as the DQS start code gives the select word of the interpolator's map on all nine walks; after training, every lane's and the DQS code read back equal the codes that their select words set (``code_map_errors``, the count of both, is 0)

Every case also checks that no code moved by more than 4 codes. A case that fails still counts in ``failures``. The planted fault ``tests/faults/training_carry.patch`` takes the centre from the 8-bit codes of the edges, and the ``wrap`` case fails under it.

In a development run with the tap reversed in the select word the bench ran 16 cases with 0 failures, ``code_map_errors`` was 0, the reset test found 0 unknown outputs, and the bench took 4.1 CPU minutes with other runs sharing the machine.

Rules
-----

The rules below bind the logic's design, because the blocks and the lane cannot hold them alone.

.. list-table::
   :header-rows: 1

   * - Rule
     - Reason
     - Case
   * - Retracking asks for the lane with a request and starts probing only on a grant, while the controller withholds writes. It then restores the centre code, lets it settle and releases the lane.
     - Each DQ has one interpolator, so probing an eye edge sends that lane's own bits at a failing phase.
     - ``retrack``
   * - Training uses a pattern whose beat is fixed to the word and common to every lane of the byte, and accepts only the eye on that beat.
     - 256 codes span 4 UI, so a sweep passes four eyes, and a checker that accepts any delay lets two skewed lanes train one beat apart.
     - ``skew``, ``band_slow``, ``band_fast``
   * - Both dividers (``clock_divider`` and the divide-by-four of clk_i in ``pi_quadrant``) are reset while the ring is stopped, the divide-by-four is aligned to ``clk_core``, and every lane is released on the same reference edge.
     - A divider that wakes in the other state sends its words 4 UI away from its neighbours', and training cannot remove it.
     - ``band_slow``, ``band_fast``, ``polarity``
   * - Every code change is a walk of small settled steps (at most 4 codes), and the net turn is tracked so that training returns to the turn it measured.
     - The injection-locked ring takes a large jump the short way round and slips a whole turn. A jump of more than a quarter period can also relock the ring half a period off.
     - every case, ``wrap``
   * - The quadrant bits of each interpolator code leave the logic Gray-coded (00, 01, 11, 10 for quadrants 0 to 3), from one register.
     - ``pi_quadrant`` samples ``quad0`` and ``quad1`` on the ring's ``ph0``, which is not in step with the logic, so only a code in which one bit changes at a boundary is sampled without a stray quadrant.
     - ``code_map``, and every case (the bench decodes the Gray bits)
   * - The DAC tap leaves the logic as 63 - code[5:0] in even quadrants and code[5:0] in odd ones.
     - The comparators fire on the rising ramp in even quadrants, where a higher tap fires earlier, so with code[5:0] on the taps the phase runs backwards there and a boundary step moves the DAC through its span.
     - ``code_map``, and every case (a step of more than 4 codes fails ``walk_steps``)
   * - Idle stops both FIFO pointers and restarts them in their reset relation once the ring has locked again.
     - With only the read clock stopped, an odd number of core cycles leaves the pointers one entry apart and the words 16 UI late.
     - ``idle_odd``, ``idle_even``
   * - A start-up mode blocks the injection pulses, counts ``clk_div2`` against ``clk_core`` in each band and keeps the band nearest 3 GHz. The benches use the band that it selects.
     - No other mode lets the ring run free, and a wrong band can lie outside the lock range.
     - ``band_slow``, ``band_fast``
   * - The training centre keeps its carry where the window wraps past code 255, and the sweep of 320 codes starts from a failing code.
     - A sweep of 256 codes from code 0 cuts a window that lies across its start and centres it up to 16 ps early.
     - ``wrap``
   * - The DQS code is walked within its quadrant to keep the DQ centres at least 8 codes from a quadrant boundary where the lanes' spread allows.
     - A centre near a boundary misses the phase centre by about half the boundary's step, and a retrack across it moves the phase by the whole step.
     - ``boundary``

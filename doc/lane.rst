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
     - DC levels through kit inverters (``INVx1_ASAP7_75t_R``) on a bench supply
   * - reset and idle
     - levels through kit inverters, released at 1 ns and 2 ns, so both rings start from their stopped state
   * - output registers of the logic
     - eight ``DFFHQNx1_ASAP7_75t_R`` on ``clk_div2``, fed through 1 kohm with the complement of each bit (QN carries the bit), changing half a ``clk_div2`` period before the edge that launches the word
   * - aggressors
     - two PRBS7 streams of other seeds at 12 Gb/s through 40 ohm, on the victim's bit grid at the near end
   * - terminations and reference
     - 48 ohm to ground at the far end of every line, VREF at 0.273 VDD through 1 kohm with 2 pF
   * - supplies
     - the DQ path (interpolator, divider, output registers, serialisers, driver), the DQS path, the DRAM side and the bench each have their own source

FFE is set to k = 1 (one slice on the post stream). Slices that share every input are in parallel, so each group is one ``driver_slice`` instance whose ``units`` parameter multiplies its fingers and wire loads and divides its resistors: eleven units on the main stream and one on the post stream for DQ, and twelve for each DQS line. Without mismatch the twelve-unit instance draws the DC pad current of twelve separate slices to within 0.02 % (at tt, codes 75 and 78), and it saves 2800 devices. The DQS interpolator is held at code 0, and DQS_t and DQS_c carry 1010 and 0101 from their own 4:1 stages.

The deck starts with ``uic``. The supplies are at VDD from time zero and the interpolators' slow bias loops (``ramp_bias``, ``ring_bias``, ``vth_ctl_p``, ``vth_ctl_n``) start near their settled levels (``BIAS_START`` in ``writepath/codes.py``), because the whole lane has no DC operating point and a loop started from zero slews for tens of nanoseconds. The ramps and couplers start at their means and each ring in its stopped state. The transient runs gear integration with KLU and a largest step of 2 ps. Where the step still collapses, the deck is run once more with trapezoidal integration (doc/failures/lane-timestep.rst).

Code search
-----------

Until the logic exists, the bench chooses its own codes. These codes are not yet the logic's, and signoff/pending says so.

- ZQ: each side's 7-bit code is found by bisection for 40 ohm, with twelve slices in parallel and the pad held at VDD/2 (DC runs, impedance (VDD - V)/I for the pull-up and V/I for the pull-down).
- Ring band: the band whose free-running speed lies nearest 3 GHz at the corner, from the block runs (``BANDS`` in ``writepath/codes.py``).
- DQ code: the start value places the sampler strobes half a UI after the DQ transitions, from the DQS code, half a UI and the receiver's delay at the corner. A short run of the DQ interpolator and divider from a stopped ring gives the ``clk_div2`` phase that times the output registers' data. After the PRBS run, the strobes' mean position against the measured eye centre is printed (``lane0_strobe_offset_ui``). Where it is more than 0.15 UI, the code moves by that offset and the PRBS run is made once more.

Measurement
-----------

The samplers' outputs are read 100 ps after each rising edge of their clocks, which is inside the window where q is valid at every corner (``benches/dev/rx_sampler.sp``). The bits of both samplers, in time order, are aligned with the sent stream by ``writepath.prbs.compare``, which reports the errors and the bits compared. The eye at the DRAM sampler input is measured by ``writepath.eye.measure`` against the VREF node, from 8 ns on, with both aggressors active. Energy per bit is the mean power of the DQ supply plus one eighth of the DQS supply's, over the compared window, divided by 12 Gb/s. A short run proves no low error rate, and ngspice's devices are silent in transient.

The run is about 29 ns of transient, and its CPU time is printed as ``cpu_seconds_per_bit`` (12.3 s a bit at tt, 10.5 s at ss and 13.8 s at ff, in the runs of 2026-12-20). doc/failures/lane-runtime.rst gives what the time is spent on.

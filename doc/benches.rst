Benches and their cost
======================

Every bench is one Python entry point, ``python3 -m writepath BENCH``, run by ``signoff`` once for each locked corner. A bench measures at its corner what it needs in its own run (the ring band, the loops' start levels, launch-to-pad and receiver delay), so the same bench serves a crossed corner and an ``--at`` run. Each prints its own ``cpu_seconds``, also when it stops on a failure.

.. list-table::
   :header-rows: 1

   * - Bench
     - Does
     - In CI
   * - ``lane``
     - the whole transistor lane with PRBS7: ZQ search, start point, two clock runs, a centring run and the counted run of about 180 bits (doc/lane.rst)
     - yes
   * - ``pi``
     - the DAC's 64 taps by DC, the four boundaries stepped directly on the whole interpolator, the composite sweep of each quadrant on ``interpolator_core``, and INL and DNL from the composite with the direct boundary codes spliced in
     - yes
   * - ``idle``
     - a survey of the retiming margin at four codes, then at the two codes with the least margin a settled reference run each, a long idle started from the idle levels with idle asserted and a short idle, both power-up states of ``clock_divider`` in every case, ph0 and the ramps checked still while idle
     - yes
   * - ``drift``
     - DQ at codes 63 and 127 and DQS at code 32 through both 4:1 stages, the drivers, pads, channel and termination, with the DQS receiver loaded as in a byte, at 0 and 105 C and 0.665 and 0.735 V; skew at the pads and at the sampler inputs
     - yes
   * - ``mismatch``
     - three fixed seeds at tt with delvtrand on every interpolator device, each with its own start point, its DAC by DC and the four direct boundary decks, beside composite sweeps without mismatch for the curvature within a quadrant; the DAC's offset sigma from 30 seeds of DC runs
     - no, ``make mismatch`` (at tt)
   * - ``crossed``
     - the shortest case of each interpolator bench (the pi bench's four boundary decks, the idle survey, one drift point) and the lane's clock run, at ss and 0 C, ff at 105 C and 0.665 V, and ss and ff devices with the other end's passives (doc/crossed.rst)
     - no, ``make crossed``

Benches that fork their own ngspice jobs run at most two at once, because signoff already runs up to eight bench corners side by side. ``mismatch`` runs its three seeds and its sweeps without mismatch side by side, two jobs each, because it runs at tt alone.

CPU time
--------

The figures are each bench's own ``cpu_seconds`` in the clean-clone CI run of this revision, with eight bench corners sharing the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (CPU min)
     - ss (CPU min)
     - ff (CPU min)
   * - ``lane``
     - 64
     - 60
     - 71
   * - ``pi`` (completes at ff; stops on its hold check after the sweeps at tt and ss)
     - 54
     - 51
     - 57
   * - ``idle``
     - 44
     - 42
     - 52

The whole ``.ci/run`` took 86 minutes on 8 cores (495 CPU minutes), against the 100 minute budget and the 30 minute aim, which is not met (signoff/pending, ``ci-time``). The pi bench's boundary decks now hold the first code for 26 cycles and the step for 14, 5 ns more per deck than before, which adds 5 to 6 CPU minutes a corner. The ninth bench corner (``idle`` at ff) waits for a free slot, so the run is longer than its CPU time over 8.

The start point (a 30 ns replica of the front end and four free-running rings) costs about 100 CPU s in every interpolator bench. A whole-interpolator transient (922 devices) costs about 23.5 CPU s per simulated ns at tt (a 4 ns copy of the pi bench's boundary deck, timed with seven other jobs running), against the 20 aimed for.

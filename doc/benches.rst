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
     - the DAC's 64 taps by DC, the four boundaries stepped directly on the whole interpolator, then the composite sweep of each quadrant on ``interpolator_core``
     - yes
   * - ``idle``
     - a survey of the retiming margin at four codes, the two codes with the least margin through a long and a short idle, and both power-up states of ``clock_divider``
     - yes
   * - ``drift``
     - DQ at two held codes and DQS through their serialisers and drivers to the pads, at 0 and 105 C and 0.665 and 0.735 V
     - no, ``make drift``
   * - ``mismatch``
     - ``pi`` at three fixed seeds at tt with delvtrand on every interpolator device
     - no, ``make mismatch``
   * - ``crossed``
     - the shortest case of each interpolator bench (the pi bench's four boundary decks, the idle survey, one drift point) and the lane's clock run, at ss and 0 C, ff at 105 C and 0.665 V, and ss and ff devices with the other end's passives (doc/crossed.rst)
     - no, ``make crossed``

Benches that fork their own ngspice jobs run at most two at once, because signoff already runs up to eight bench corners side by side.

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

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
     - three fixed seeds at tt with delvtrand on every interpolator device, each with its own start point, its DAC by DC and the four boundary decks of ``pi`` without their one-code step, beside composite sweeps without mismatch of one even and one odd quadrant for the curvature within a quadrant; the DAC's offset sigma from 30 seeds of DC runs
     - yes (tt)
   * - ``crossed``
     - the shortest case of each interpolator bench (the pi bench's four boundary decks, the idle survey, one drift point) and the lane's clock run, at ss and 0 C, ff at 105 C and 0.665 V, and ss and ff devices with the other end's passives (doc/crossed.rst)
     - no, ``make crossed``

Benches that fork their own ngspice jobs run at most two at once, because signoff already runs up to eight bench corners side by side. ``mismatch`` runs two of its seeds and its sweeps without mismatch at a time, two jobs each. A deck's own CPU time is read from its process's wait status, so a bench that runs decks side by side prints each deck's figure without the others'.

CPU time
--------

The figures are each bench's own ``cpu_seconds`` in the clean-clone CI run of commit e02e39b, with up to eight bench corners and their forked jobs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (CPU min)
     - ss (CPU min)
     - ff (CPU min)
   * - ``lane``
     - 54.5
     - 51.2
     - 60.7
   * - ``pi`` (stops on its settling check at ff, after the sweeps)
     - 48.0
     - 46.0
     - 51.9
   * - ``drift``
     - 55.8
     - 52.0
     - 64.5
   * - ``idle`` (fails its ramp check at tt and ss after every case; stopped in the survey at ff)
     - 33.2
     - 32.8
     - 6.3

The whole ``.ci/run`` took 82 minutes on 8 cores (557 CPU minutes), against the 95 minutes aimed for with these benches and the 30 minute aim of the specification, which is not met (signoff/pending, ``ci-time``). Since that run the idle survey runs to 4.2 ns, so that the ring's release at ff falls inside it; the whole idle bench at ff will add about 27 CPU minutes, which was not run through CI.

``mismatch`` took 123 CPU minutes at tt (run mm/tt1, ``make mismatch`` on a loaded machine): four start points, 30 DC decks of the DAC, four composite sweeps without mismatch and twelve boundary decks of 15.8 ns. With it CI would come to about 110 of its 120 minutes, so it stays outside CI (signoff/pending, ``bench-mismatch-ci``).

Per simulated ns a whole interpolator costs about 30 CPU s and the drift deck (three interpolators with the lane's loads) about 112 CPU s on a loaded machine. The start point (a 30 ns replica of the front end and four free-running rings) costs about 100 CPU s in every interpolator bench.

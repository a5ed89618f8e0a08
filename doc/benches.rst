Benches and their cost
======================

Every bench is one Python entry point, ``python3 -m writepath BENCH``, run by ``signoff`` once for each locked corner. A bench measures at its corner what it needs in its own run (the ring band, the loops' start levels, launch-to-pad and receiver delay), so the same bench serves a crossed corner and an ``--at`` run. Each prints its own ``cpu_seconds``, also when it stops on a failure.

.. list-table::
   :header-rows: 1

   * - Bench
     - Does
     - In CI
   * - ``zq``
     - ``zq_cal`` in Icarus under cocotb, each comparator decision a transient of ``zq_replica`` and ``zq_comparator`` at the code reached; the driver's impedance at the found and reset codes; a case with the reference out of range that must time out
     - yes
   * - ``sampler``
     - 20 fixed seeds of threshold mismatch on the sampler, each one's offset by a DC search of short clocked transients; the decision time at 5 and 50 mV at the corner and at 0 and 105 C
     - yes
   * - ``blocks``
     - everything the model takes at the corner (ZQ codes, the start point and band speeds, the pulse responses, the sampler seeds' offsets, the DQS receiver's delay and the interpolator's table by the model's equations at 0 and 105 C, the serialiser's phase offsets), then the byte's training and the temperature ramp in both directions on the model, the timing margin, and the model description that the logic bench will read
     - yes
   * - ``lane``
     - the whole transistor lane with PRBS7: ZQ search, start point, a centring run and the counted run of about 180 bits (doc/lane.rst), with the model's noise-free eye from the pulse responses at the lane's codes beside its own
     - yes
   * - ``pi``
     - the DAC's 64 taps by DC, the four boundaries stepped directly on the whole interpolator, the composite sweep of each quadrant on ``interpolator_core``, and INL and DNL from the composite with the direct boundary codes spliced in; the model's table from its block decks printed against the bench's
     - yes
   * - ``idle``
     - a survey of the retiming margin at four codes, then at the two codes with the least margin a settled reference run each, a long idle started from the idle levels with idle asserted and a short idle, both power-up states of ``clock_divider`` in every case, ph0 and the ramps checked still while idle
     - yes
   * - ``drift``
     - DQ at codes 63 and 127 and DQS at code 32 through both 4:1 stages, the drivers, pads, channel and termination, with the DQS receiver on a byte's spine, at 0 and 105 C and 0.665 and 0.735 V; skew at the pads and at the sampler inputs, and the model's drift from its block decks beside it
     - yes
   * - ``mismatch``
     - three fixed seeds at tt with delvtrand on every interpolator device, each with its own start point, its DAC by DC and the four boundary decks of ``pi`` without their one-code step, beside composite sweeps without mismatch of one even and one odd quadrant for the curvature within a quadrant; the DAC's offset sigma from 30 seeds of DC runs
     - yes (tt)
   * - ``crossed``
     - the shortest case of each interpolator bench (the pi bench's four boundary decks, the idle survey, one drift point) and the lane's clock run, at ss and 0 C, ff at 105 C and 0.665 V, and ss and ff devices with the other end's passives (doc/crossed.rst)
     - no, ``make crossed``

The lane's decks depend on one another and run one after another, so the lane is the longest chain of the sign-off. Every other bench runs its decks side by side, up to four at once (``mismatch`` two seeds at a time, four jobs each), and at a lower scheduling priority (nice 10), so that the lanes keep a core each while the rest share the others, and a bench corner that signoff starts late still ends with the rest. A deck's own CPU time is read from its process's wait status, so a bench that runs decks side by side prints each deck's figure without the others'.

CPU time
--------

The figures are each bench's own ``cpu_seconds`` in the clean-clone CI run of commit 87fa48a, with up to eight bench corners and their forked jobs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (CPU min)
     - ss (CPU min)
     - ff (CPU min)
     - Plan
   * - ``lane``
     - 41.0
     - 37.7
     - 45.4
     - 45
   * - ``pi``
     - 39.1
     - 38.4
     - 40.5
     - 40
   * - ``mismatch``
     - 66.4
     -
     -
     - 60
   * - ``drift``
     - 42.7
     - 29.3
     - 31.5
     - 35
   * - ``idle``
     - 17.1
     - 16.6
     - 17.9
     - 30

The whole ``.ci/run`` took 62 minutes on 8 cores (464 CPU minutes in the benches), within the 95 minutes aimed for with these benches, against the 30 minute aim of the specification, which is not met (signoff/pending, ``ci-time``). The lanes ended 38 to 45 minutes in, the ``pi`` corners, ``mismatch`` and ``drift`` at tt 45 to 48 minutes in, and the last five bench corners, which signoff starts as the first ones end (``drift`` at ss and ff from 38 and 41 minutes, ``idle`` from 45), 60 and 61 minutes in. A ``make crossed`` at the lowest priority (nice 19) shared the machine through that run and took the cores that the benches left idle. The bench corners that ran last cost less CPU time than in the run of commit 8045810 (73 minutes, 533 CPU minutes, with development runs beside it), where the same decks took 40 to 46 CPU minutes a corner in ``drift`` and 26 to 27 in ``idle``; the cause of the difference was not traced. The run of commit 3eae330, in which each bench ran two decks at a time at the lane's priority, took 91 minutes and 635 CPU minutes with the drift bench at ss stopped early, and the lane's chain ended last. CPU figures depend on how loaded the machine is, so they are compared within one run, and the budget is held on the slower figures.

``mismatch`` runs twelve boundary decks of 11.8 ns, three start points and one without mismatch, 31 DC decks of the DAC and two composite sweeps without mismatch. A deck that walked one seed through all four boundaries cost about a third less, but after each walk the ring phase drifted by more than the settling check allows (doc/failures/pi-mismatch-seeds.rst).

Per simulated ns a whole interpolator costs about 30 CPU s and the drift deck (three interpolators with the lane's loads) about 112 CPU s on a loaded machine. The start point (a 30 ns replica of the front end and four free-running rings) costs about 100 CPU s in every interpolator bench.

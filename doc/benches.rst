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
     - everything the model takes at the corner (the ZQ replica's curve by DC, the start point and band speeds, the pulse responses, the sampler seeds' offsets, the DQS receiver's delay and the interpolator's table by the model's equations at 0 and 105 C, the serialiser's phase offsets, the DQ-to-DQS reference), the model description, then the byte's RTL in Icarus around the model (ZQ, band search, training and retracking through the temperature ramp in both directions) with the timing margin at the codes it chose, and the model's own reference search beside it; beside the block runs, the band search on transistors: the DQ interpolator, its divider and the serialisers' phase loads at code 32 with ``inj_block`` high and ``pi_rst`` released, stepped through bands 0 to 3, the ring's speed in each band taken from ``clk_div2`` and held against the band's free-running speed from the bare-ring survey (``writepath/free_run.py``, row ``band_blocked``, at most 2 %)
     - yes
   * - ``lane``
     - the corner's model from the lane's own block runs, the byte's RTL around it at the corner's temperature, then the whole transistor lane with PRBS7 at the ZQ codes, band, DQ code and DQS code that the RTL found (about 180 bits, doc/lane.rst), with the model's noise-free eye and strobe offset beside its own
     - yes
   * - ``logic``
     - sixteen cases of the byte's RTL in Icarus under cocotb around the model description ``tests/cases/model_tt.json``, and the reset test (doc/logic.rst); no corner
     - yes
   * - ``pi``
     - the DAC's 64 taps by DC, the four boundaries stepped directly on the whole interpolator, each code on the taps and quadrant bits that ``code_walk`` drives for it in Icarus, the composite sweep of each quadrant on ``interpolator_core``, and INL and DNL from the composite with the direct boundary codes spliced in; the model's table from its block decks printed against the bench's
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
   * - ``flow``
     - the byte's logic through the kit's stock OpenROAD-flow-scripts on two threads (``flow/run.sh``), then the detailed router's remaining violations and the worst setup and hold slack of the routed design timed at the slow and fast corners, each in its own OpenROAD session with that corner's Liberty alone; no corner of the table
     - no, ``make flow``: 110 to 138 CPU minutes would take CI over 100 minutes (signoff/pending, ``flow-cpu``)
   * - ``crossed``
     - the shortest case of each interpolator bench (the pi bench's four boundary decks, the idle survey, one drift point) and the lane's clock run, at ss and 0 C, ff at 105 C and 0.665 V, and ss and ff devices with the other end's passives (doc/crossed.rst)
     - no, ``make crossed``
   * - all interpolator benches at ``pi_wire_scale=2``
     - ``lane``, ``blocks``, ``drift``, ``pi`` and ``idle`` at tt, ss and ff and ``mismatch`` at tt, with the interpolator's wire loads doubled (doc/wire2x.rst)
     - no, ``make wire2x``

The lane's decks depend on one another and run one after another, so the lane is the longest chain of the sign-off. Every other bench runs its decks side by side, up to four at once (``mismatch`` two seeds at a time, four jobs each), and at a lower scheduling priority (nice 10), so that the lanes keep a core each while the rest share the others, and a bench corner that signoff starts late still ends with the rest. A deck's own CPU time is read from its process's wait status, so a bench that runs decks side by side prints each deck's figure without the others'.

CPU time
--------

The figures are each bench's own ``cpu_seconds`` in the clean-clone CI run of commit 0ecd424, with up to eight bench corners and their forked jobs sharing the machine. The same benches cost 30 to 40 % less in the clean-clone run of commit 5840442 (``pi`` 31.0 against 43.3 CPU minutes at tt, on circuits that differ by 16 of 980 interpolator devices), so CPU figures are compared within one run. ``blocks`` includes the band search on transistors, 4.6 to 4.8 CPU minutes a corner in this run.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (CPU min)
     - ss (CPU min)
     - ff (CPU min)
     - Plan
   * - ``zq``
     - 4.0
     - 3.8
     - 3.9
     - 3
   * - ``sampler``
     - 2.4
     - 2.4
     - 2.3
     - 2
   * - ``blocks``
     - 26.8
     - 27.7
     - 27.6
     - 25
   * - ``lane``
     - 39.3
     - 38.1
     - 40.8
     - 25 after ``blocks``
   * - ``logic``
     - 4.8 (no corner)
     - 
     - 
     - 5
   * - ``pi``
     - 43.3
     - 42.1
     - 43.6
     - 40
   * - ``mismatch``
     - 62.0
     - 
     - 
     - 60
   * - ``flow``
     - 
     - 
     - 
     - 20
   * - ``drift``
     - 48.6
     - 45.4
     - 48.6
     - 35
   * - ``idle``
     - 23.8
     - 23.1
     - 25.6
     - 30


The whole ``.ci/run`` of commit 0ecd424 took 102 minutes on 8 cores (630 CPU minutes in the benches, then the three planted faults rerunning ``zq``, ``blocks`` and ``logic`` in 18.5 minutes), over the 100 minutes aimed for and the 30 minute aim of the specification, which is not met (signoff/pending, ``ci-time``), and ended in SIGNOFF OPEN with every fault caught. That of commit 5840442 took 71 minutes (453 CPU minutes, faults 11.6 minutes). The lane now builds its own corner's model and runs the RTL around it in place of its ZQ search and centring run, and ``blocks`` runs the RTL through both ramps beside the model's reference search.

``mismatch`` runs twelve boundary decks of 11.8 ns, three start points and one without mismatch, 31 DC decks of the DAC and two composite sweeps without mismatch. A deck that walked one seed through all four boundaries cost about a third less, but after each walk the ring phase drifted by more than the settling check allows (doc/failures/pi-mismatch-seeds.rst).

Per simulated ns a whole interpolator costs about 30 CPU s and the drift deck (three interpolators with the lane's loads) about 112 CPU s on a loaded machine. The start point (a 30 ns replica of the front end and four free-running rings) costs about 100 CPU s in every interpolator bench.

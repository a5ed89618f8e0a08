Crossed corners
===============

The locked corners pair slow devices with slow passives, 0.665 V and 105 C, and fast devices with
fast passives, 0.735 V and 0 C. ``make crossed`` runs the shortest case of each interpolator bench
(the ``pi`` bench's DAC table and four direct boundary decks, the ``idle`` bench's survey, one
``drift`` point at the crossing's own temperature and supply) and the lane's clock run, through
``signoff sim benches/crossed.toml crossed`` with ``--at`` on a locked corner, at four crossings:

- ``ss_cold``: ss devices and passives at 0 C (0.665 V);
- ``ff_hot_low``: ff devices and passives at 105 C and 0.665 V;
- ``ss_fast_passives``: ss devices, 105 C, 0.665 V, with the ff corner's passives (res_scale 0.8,
  cap_scale 0.9);
- ``ff_slow_passives``: ff devices, 0 C, 0.735 V, with the ss corner's passives (res_scale 1.2,
  cap_scale 1.1).

Every case measures at the crossing what it needs (start point, band, DAC table), so nothing is
looked up by corner name. The table below is written by ``python3 -m writepath.crossed`` from the
runs' command logs (schematic).

.. include:: crossed_table.rst

The table is from ``make crossed`` on the design of commit 87fa48a and its clean-clone CI run
(schematic). Every case completed at every crossing. Every boundary steps forward by at least
6.04 LSB (ss devices with the fast passives), the largest transient error while a boundary is crossed
is 0.94 ps, the idle survey predicts at least 43.4 ps of retiming margin (ff at 105 C and 0.665 V),
and the lane's clock run settles ``clk_div2`` to its period at every crossing.

One case misses there. At ff devices with the slow passives the ring phase after the 127/128
boundary rose by about 0.25 LSB over its nine-cycle hold and still had 0.35 LSB to move at its end,
where the ``pi`` bench allows 0.1 LSB, so the ``pi`` bench would stop on its hold check at that
crossing. The same boundary lost one injection pulse. The least settled hold at the other three
crossings has 0.075 LSB to move. The run before the four-unit feed of ``pi_bias`` (on the tree of
commit 5c13a9e) showed the same case with 0.33 LSB. It stands in signoff/pending
(``crossed-ff-slow-passives-hold``).

Read from the same runs' waveforms with the ``pi`` bench's own pulse count (the crossed bench does
not print it): one injection pulse was lost over the four boundaries at ``ss_cold``,
``ss_fast_passives`` and ``ff_slow_passives`` and none at ``ff_hot_low``, none was doubled, and the
narrowest pulse was 0.31 of its usual width (``ff_slow_passives``).

The skews are DQ-minus-DQS edge times at the pads at one point, on the drift bench's paths and loads.
The drift row needs two temperatures and supplies and was not run here.

Not run at the crossings: the pi bench's composite sweeps (so no DNL or INL there), the idle
bench's long and short idles, the lane's PRBS run, and the blocks outside the interpolator (driver,
sampler, DQS receiver).

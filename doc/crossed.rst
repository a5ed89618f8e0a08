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

Run of this revision after its clean-clone CI run (``make crossed`` on commit c265462, schematic): every
case completed at every crossing, and nothing failed. Every boundary steps forward by at least 6.34 LSB
(ss devices with the fast passives), the largest transient error while a boundary is crossed is
0.99 ps, the idle survey predicts at least 43.7 ps of retiming margin (ff at 105 C and 0.665 V), and
the lane's clock run settles ``clk_div2`` to its period at every crossing. The skews are DQ-minus-DQS
edge times at the pads at one point, on the drift bench's paths and loads; the drift row needs two
temperatures and supplies and was not run here. The boundary decks' settling check is not applied in
this bench, so whether the ff oscillation of the first hold (doc/failures/pi-hold-settling.rst) is
present at the crossings was not judged.

Not run at the crossings: the pi bench's composite sweeps (so no DNL or INL there), the idle
bench's long and short idles, the lane's PRBS run, and the blocks outside the interpolator (driver,
sampler, DQS receiver).

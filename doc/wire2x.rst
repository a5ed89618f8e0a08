Doubled interpolator wire loads
===============================

ASAP7 has no layout step for the analog blocks in this project, so the layout's risk is carried by the interpolator's wire loads instead. Every local net of the interpolator's blocks carries 0.15 fF scaled by ``cap_scale`` and by ``pi_wire_scale``, and ``make wire2x`` runs every bench whose deck holds an interpolator (``lane``, ``blocks``, ``drift``, ``pi``, ``idle`` at tt, ss and ff, and ``mismatch`` at tt, the corner of its rows) with ``--at pi_wire_scale=2``. Every bench measures its start point, ring band, launch-to-pad delay and receiver delay in its own run, so each ran at the doubled loads with nothing taken from the locked ones.

Runs
----

The 2x figures below come from two runs of ``make wire2x``, both schematic:

- commit 76af438 (the design before the repair below): every bench at every corner, of which ``pi`` at ss stopped on a false wrong-polarity fault;
- the working tree of the repair (``pi_quadrant`` checks the 315 degree tap), ``pi`` at ss alone. ``pi`` at ff at the locked loads was run on the same tree and gave the same boundary steps, DNL and INL as before the repair (-0.31 LSB, 5.71 LSB).

The 1x figures are those of the clean-clone CI run of commit d8752b5, which holds the repair, at the locked loads. Every bench of that run had ended when the table was made. The mismatch rows read not run at ss and ff, because the bench runs at tt alone. The other benches at the doubled loads were not rerun after the repair, which adds one tap buffer on a ring node that carried a load of the same size.

What moved
----------

The doubled loads slow the ring by about 12 % at every corner (ss: 2.37, 2.57, 2.73 and 2.86 GHz in bands 0 to 3, against 2.66, 2.89, 3.08 and 3.24 GHz), so the band search moves up one band at tt and ss, and at ss the ring runs in its fastest band, 4.6 % below the input clock. Every binding row that completed stays met:

- the lane closes PRBS7 with 0 errors at every corner, and the ss eye moves from 122.2 mV and 0.744 UI to 121.9 mV and 0.730 UI;
- energy at tt rises from 0.552 to 0.561 pJ/bit;
- the model's width error at ss grows from 15.7 to 17.9 % (row at most 20 %);
- the timing margin moves to 0.414, 0.468 and 0.393 UI at tt, ss and ff;
- skew drift at the pads stays within 1.58 to 2.18 ps, and at the sampler inputs at ss falls from 5.46 to 4.61 ps;
- the idle exit error stays below 0.26 ps, while the predicted retiming margin of stop and release at ss falls from 57 to 29 ps;
- DNL and INL at tt and ff, and under mismatch at tt (-0.29 and 7.29 LSB), stay inside their rows.

At ss the ``pi`` bench first stopped at its 255/0 boundary deck (doc/failures/pi_quadrant-polarity-check-margin.rst). The wrong-polarity check sampled ph0 at an edge of the ph90-path pulse, and the slow ring's lag left the latch too little time, so it stopped and released a ring that was locked the right way round. The check now samples the 315 degree tap. With the repair every boundary deck at ss completes: the steps are +9.01, +6.80, +9.00 and +6.75 LSB, DNL -0.25 LSB and INL 5.61 LSB. The bench still stops on its own settling check, because the ring phase at the end of the first hold of the 127/128 deck has 0.126 LSB left to move against the 0.1 LSB that the hold check allows (0.088 LSB at the locked loads), so the ``pi`` rows at ss are not measured at the doubled loads. This is open in signoff/pending (``wire2x-pi-ss-hold``).

.. include:: wire2x_table.rst

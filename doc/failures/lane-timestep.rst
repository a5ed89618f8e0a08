Lane time step collapsed on a Newton step that diverged
=======================================================

What was seen
-------------

The lane deck and its shorter clock run (the DQ interpolator, divider and the serialisers' phase loads, from a stopped ring) stopped with "Timestep too small", the step cut to 5e-24 s and ``clk_i`` named as the trouble node. It happened at tt, ss and ff, under trapezoidal and gear integration, with SPARSE and KLU, and at a different time for each setting (for example 3.27 ns, 5.51 ns and 6.50 ns in the tt clock run). The failure time did not move when reltol went from 1e-3 to 1e-2, and did not go away with itl4=100, gmin=1e-10, rshunt=1e12 (or 1e6), looser abstol, vntol and chgtol, reltol=1e-4, or with the eight gate-load dummies of ``ser4to1`` removed.

Cause
-----

The devices are BSIM-CMG through OSDI, and ngspice limits no voltage step of theirs in a Newton iteration. At a failing point the last Newton attempt had put a gate near 1e10 V (gate charge 1.9 uC, gate current 1e60 A), and NaN capacitances followed in many devices. ``clk_i`` is only the first node that ngspice checks, and the singular-matrix warnings name internal nodes at random. A single device swept over every bias of the run at ff gives finite values, and turning off gate tunnelling or GIDL in a copy of the model card moved nothing, so the model is not at fault at a normal bias. Which event starts the divergence changes with the step history. In the interpolator alone it came most often on a ``clk_i`` edge while the divide-by-four flops of ``pi_quadrant`` switched.

Fix
---

A largest time step of 2 ps instead of 4 ps keeps each Newton iteration's starting point close to the solution. With it, the 8 ns clock run passed at tt and ss under gear with KLU, at tt under trapezoidal with KLU and at ff with both the sine and the pulse clocks, where every 4 ps setting above had failed. The lane runs gear with KLU and reruns once with trapezoidal integration and KLU where the step still collapses (``SOLVER_OPTIONS`` in ``writepath/lane.py``).

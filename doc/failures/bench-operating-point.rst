Interpolator decks with no operating point by Newton's method
=============================================================

What was seen
-------------

With ``uic`` taken out of the benches' transients, two of the four boundary decks of the ``pi``
bench at tt (codes 127 and 255) stopped before their first time point. Dynamic and true gmin
stepping and source stepping failed, ngspice's own pseudo-transient fallback (0.1 us steps) failed
with "Timestep too small", and the singular-matrix warnings named internal nodes of ``ser4to1``,
``pi_quadrant``, ``pi_ring`` and ``pi_dac`` devices. The decks at codes 63 and 191 reached an
operating point only through source stepping.

The failure did not depend on the start levels. A copy of the code 127 deck still failed with no
``.ic`` inside the interpolator, with no ``.ic`` at all, without the divider, without the
serialisers, with the clocks started at a phase where all four are at a rail, with ``.nodeset`` on
every node from a converged solution, and under each of SPARSE, ``rshunt`` (1e12 and 1e9 ohm),
``gshunt`` with ``gmin`` at 1e-9, ``pivrel``/``pivtol``, ``itl1``/``itl2`` at 1000 and more gmin and
source steps.

Cause
-----

The same as in the lane's collapsed time steps: ngspice limits no Newton step of the OSDI
BSIM-CMG devices, so an iteration from a poor guess runs away and the devices return NaN. The
interpolator adds stack nodes with no DC path (transmission gates and latches that are off in
reset), so every stepping method starts from a poor guess.

Fix
---

ngspice's pseudo-transient (``optran``) with 1 ps steps over 1 ns finds the operating point of
every deck tried, but ignores ``.ic``. So the start point is solved in a deck of its own, with the
``.ic`` nodes held by sources, and the transient deck takes the result as an ``.ic`` on every node
(``Netlist.text`` in ``writepath/deck.py``). With every node held, the transient deck's own
operating point needs only the devices' internal nodes, and Newton's method converges at once. The
start deck costs about 16 CPU s for one interpolator with its divider and phase loads and about
47 CPU s for the whole lane deck (tt, one thread).

The lane's channels are the exception. Their 1.3 ns flight time is longer than the pseudo-transient,
so at its end ``dq_near`` was at 0.42 V and ``dq_far`` still at 0 V (ff). Held at those levels, the
line's inductors shorted the difference, and the lane deck at ff stopped on its first 10 ps with
"Timestep too small" under both option sets. The nodes inside ``channel`` and ``channel_line``
instances and their ports are therefore left out of the ``.ic`` and solved by the transient deck's
operating point, which converges with them.

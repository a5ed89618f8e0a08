Rings still pulling in at the first drift window
================================================

What was seen
-------------

A copy of the drift bench's point deck at tt, 25 C and 0.7 V was run to 6 ns (run drift-probe,
schematic), with reset released at 0.3 ns and idle at 0.6 ns. The first edges at the far pads came
at 2.70 ns (DQ at code 127), 2.91 ns (DQS) and 2.95 ns (DQ at code 63). The pad skew and the fitted
period of the rising edges over three windows were as follows.

.. list-table::
   :header-rows: 1

   * - Window (far pads)
     - skew movement, code 63
     - skew movement, code 127
     - skew, code 127
     - largest period error
   * - 3.5 to 4.6 ns
     - +0.44 ps
     - -1.27 ps
     - -42.73 ps
     - -0.16 %
   * - 4.0 to 5.0 ns
     - 0.00 ps
     - -0.37 ps
     - -43.14 ps
     - -0.10 %
   * - 4.9 to 6.0 ns
     - -0.17 ps
     - +0.13 ps
     - -43.33 ps
     - -0.04 %

The deck cost 672 CPU s for the 6 ns, about 112 CPU s per simulated ns, with the machine shared.

Cause
-----

Each ring waits for the exit from idle and then for its first ph0-path pulse, so it starts about 2 ns
after reset. At code 127 the comparators work on the falling ramp segment, and the phase pulls in
over about another nanosecond. A window that starts at 2.8 ns, as first planned for a 3.7 ns run,
holds only the first few edges.

Fix
---

The edges are taken from 4.0 ns and the deck stops at 5.0 ns. The bench fails where the fitted
period of a path's rising edges is more than 0.2 % off two UI or a skew moves by more than 1 ps
across the window, because its drift would then measure the start-up.

Not fixed is the CPU time. Four points of 5 ns at about 112 CPU s per ns and four start points of
about 130 CPU s come to about 46 CPU minutes a corner, over the 35 aimed for. The bench's run at tt
(run drift tt2, schematic, eight cores shared) cost 2834 CPU s (47 minutes). A shorter deck needs the
rings to start sooner after reset or the decks to start from a running ring.

The window at ss
----------------

At ss the code-127 skew settled more slowly, and the window moved to 5.5 to 6.5 ns (run drift/ss1).
The bench's run at ss after the bias loop's compensation went to 2 pF (run drift_ss, schematic, the
same run read over four windows) gave:

.. list-table::
   :header-rows: 1

   * - Window (far pads)
     - largest skew movement, code 63
     - largest skew movement, code 127
     - drift, code 63
     - drift, code 127
   * - 4.0 to 5.0 ns
     - +0.14 ps
     - -1.57 ps
     - 2.81 ps
     - 2.70 ps
   * - 4.5 to 5.5 ns
     - +0.06 ps
     - -1.09 ps
     - 2.78 ps
     - 2.29 ps
   * - 5.0 to 6.0 ns
     - +0.14 ps
     - -0.63 ps
     - 2.75 ps
     - 2.23 ps
   * - 5.5 to 6.5 ns
     - +0.07 ps
     - -0.31 ps
     - 2.75 ps
     - 2.10 ps

The edges are now taken from 5.0 to 6.0 ns. The drift row, set by code 63, is the same there as a
nanosecond later, and the code-127 skew moves well inside the 1 ps that the bench allows. The
deck is 0.5 ns shorter, about 8 % of the bench's transient time.

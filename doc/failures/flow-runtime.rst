Flow over its CPU budget
========================

What was seen
-------------

The flow of the byte's logic was to cost at most about 20 CPU minutes. A whole run at 50 % utilisation and density 0.6 on two threads took 115.6 CPU minutes and 62.5 minutes of wall time, with the design closed (no routing violation, every slack met):

.. list-table::
   :header-rows: 1

   * - Step
     - CPU minutes
   * - synthesis
     - 1.1
   * - floorplan
     - 1.0
   * - placement
     - 3.9
   * - clock tree and its repair
     - 2.2
   * - global routing (pin access 220 s of wall time, repair)
     - 10.6
   * - detailed routing
     - 94.0
   * - fill, extraction and reports
     - 2.8

Cause
-----

The design is 29,000 cells from synthesis and 35,800 placed (4,100 tie cells for the set inputs of the kit's only reset flip-flop, clock and hold buffers), with 38,700 nets. The detailed router's first iteration alone took 29 CPU minutes and left 8,491 violations, the second 31 minutes and left 954, and five more brought them to 0. Placement, the tree and the repairs cost little once the timing was near closure.

Fix
---

None that meets the budget. A run at 40 % utilisation and density 0.5 took as long in the router's first iteration (about 15 minutes of wall time on two threads) and lengthened ``clk_core``'s tree, so the FIFO's crossing bound missed by 22 ps after global routing; it was stopped there, and the flow keeps 50 % and 0.6. With the bench in the sign-off, CI would take over 100 minutes by an estimate from the CPU times: the runs start in the order of the locked rows, so the flow starts last, and its 116 CPU minutes come on top of the benches' 453. The bench is therefore kept out of signoff/writepath.toml and runs with ``make flow`` until its routing time comes down (signoff/pending, ``flow-cpu``).

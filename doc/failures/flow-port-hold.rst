Controller ports timed from the clock port
==========================================

What was seen
-------------

In the first flow the hold repair after clock tree synthesis found 1497 endpoints with hold violations, the worst -218 ps at the registers that take ``sampled``, and inserted 3658 hold buffers (6.3 % of the area).

Cause
-----

The input delays of the controller's ports (``sampled``, ``wr_data``, the register bus, ``rst_n``) counted from the edge at the ``clk_core`` port, while the byte's registers take that edge about 250 ps later at the slow corner, at the end of the clock tree. A controller register on the same tree launches at about the same latency as the byte's registers, not at the port's edge.

Fix
---

The controller's input and output delays count from the clock pin of one register of the byte, the first flip-flop of the ZQ comparator's synchroniser (``-reference_pin``), so they follow the tree once it is built and are the port's edge before. ``dq_word`` keeps the port's edge, because the serialiser's flip-flops take ``clk_div2`` straight from ``clock_divider``. The next flow inserted 59 hold buffers after the tree.

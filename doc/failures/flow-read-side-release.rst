Reset release held to the FIFO's window
=======================================

What was seen
-------------

The read sides of the lanes' FIFOs and the band search's prescaler, on ``clk_div2``, failed recovery by up to 338 ps at the slow corner: ``rst_n`` passes the input delay and a buffer tree to 4,100 registers before it reaches them, and the crossing from ``clk_core`` to ``clk_div2`` was bounded to 500 ps for every path, resets included.

Cause
-----

The 500 ps bound is the FIFO's data window and has no meaning for the resets. A lane's read side is released by its ``pi_rst`` bit falling while that bit still holds the lane's ring, so ``clk_div2`` has no edge then, and the release synchroniser waits two edges before the side moves. ``rst_n`` releases none of them: reset sets every ``pi_rst`` bit, which stays set after ``rst_n`` rises until the band search releases the rings, and the prescaler, which ``rst_n`` alone resets, starts while lane 0's ring is stopped and may start at any count.

Fix
---

The resets of the ``clk_div2`` registers have their own bound, one ``clk_div2`` period of data path from the ``pi_rst`` register, with no removal check, and the paths from ``rst_n`` to them are false paths, with the reason beside them in the SDC. The release from ``pi_rst`` then met the bound with 121 ps to spare after the clock tree.

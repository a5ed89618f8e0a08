Output register unknown after reset
===================================

What was seen
-------------

The first reset test (logic bench, reset case) found all 64 bits of ``dq_word`` unknown during and
after reset.

Cause
-----

The testbench started ``rst_n`` at 0, so the lanes' read sides, which are reset asynchronously by
``rst_n`` and ``pi_rst`` and clocked by a ``clk_div2`` that is stopped under reset, never saw a reset
edge.

Fix
---

The testbench starts ``rst_n`` high and asserts it, as a power-on reset does. The case counts every
output bit that is not 0 or 1 during and after reset.

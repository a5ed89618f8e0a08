Parasitics of the clk_div2 trees annotated in part
==================================================

What was seen
-------------

The flow bench's timing, which reads the flow's own extraction (6_final.spef), found 24 nets with some of their loads unannotated, all in the clock trees of the eight ``clk_div2`` ports: the net from each port to the tree's first buffer and the nets between the tree's buffers. Every other loaded net was annotated; the 234 drivers without parasitics drive nothing (the tree's dummy loads, unused outputs, the unused upper half of ``reg_wdata``).

Cause
-----

Clock tree synthesis names each tree's nets after the clock's net, here a bit of a bus port (``clknet_0_clk_div2[0]``), and its buffers likewise (``clkbuf_0_clk_div2[0]``). The SPEF writes the buffers' names with escaped brackets and the nets' without, and after the round trip the timer does not join those nets' loads to their parasitics. ``clk_core`` is no bus and its tree is whole.

Fix
---

None in the flow. The bench fails where any loaded net has no parasitics at all, and prints the count of partly annotated ``clk_div2`` nets at each corner (``clk_div2_partly_annotated_nets_slow`` and ``_fast``), so a change in it shows. Each of these trees drives the 12 to 16 registers of one lane's read side; at the platform's resistance and capacitance per micrometre a 20 µm wire on M4 adds under 1 ps, which is the size of the delay left out.

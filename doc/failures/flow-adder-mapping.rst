Error counters mapped as ripple adders
======================================

What was seen
-------------

With the DQS walk score pipelined (failure note "DQS walk score longer than a core cycle"), the worst setup slack after the clock tree was -503 ps at the slow corner, at ``probe_errors`` and ``total_errors`` of ``prbs_check``: the sixteen compared bits counted and added to the 16-bit saturating counters in one core cycle.

Cause
-----

Two settings of the stock flow. The platform maps every adder onto a ripple of its full-adder and half-adder cells, so the count of sixteen bits was a chain of sixteen full adders and the counter's add a ripple of half adders, about 1.5 ns at the slow corner. And ABC had no delay target: the flow takes the clock period from the SDC text, which names it through a Tcl variable, so it passed ABC an empty period.

Fix
---

The flow configuration leaves adders to Yosys's parallel-prefix mapping and ABC (``ADDER_MAP_FILE`` empty) and gives ABC the core period of 1333 ps (``ABC_CLOCK_PERIOD_IN_PS``). The RTL is unchanged. The worst setup slack after the clock tree then came to -27 ps, after global routing to -12 ps.

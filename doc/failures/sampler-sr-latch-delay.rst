Sampler q fall slow through a NAND SR latch
===========================================

The first sampler had a cross-coupled NAND SR latch behind the StrongARM stage. In benches/dev/rx_sampler.sp at tt (schematic) q fell 46.7 ps after the clk edge at 3 mV around vref and 40.6 ps at 10 mV, while q rose in 28.8 ps and 27.1 ps.

A falling q had to wait for qb to rise first, so it took two gate delays where a rising q took one.

Each latch output is now pulled up from the inverted opposite StrongARM node and pulled down directly from the node on its own side, and 1-fin cross-coupled keepers hold the state through reset. The same bench then gave 24.1 ps for both edges at 10 mV at tt and 33.7 ps and 32.6 ps at ss.

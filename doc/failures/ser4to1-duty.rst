Rise and fall delay at the 4:1 output
=====================================

The first ser4to1 used equal 3-fin devices in the inverter after the branch node. benches/dev/tx.sp (since removed) at tt (schematic) showed rising crossings at the output 2.6 ps later than falling ones for the main stream and 3.0 ps for the post stream, and benches/dev/tx_ser4to1.sp at tt showed 2.0 ps with static streams.

The branch node rises through three p devices in series and falls through three n devices, and the p stack is the slower one at the same fin count.

The n device of the inverter after the branch node now has 4 fins. benches/dev/tx_ser4to1.sp then gives -0.2 ps at tt, +0.7 ps at ss and -0.5 ps at ff.

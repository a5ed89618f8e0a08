No operating point with the kit flip-flops
==========================================

benches/dev/tx.sp (a transmit-path deck since removed, because the lane bench runs the same path) at tt (schematic) first failed before the transient began: gmin and source stepping both failed. A deck with one DFFHQNx1_ASAP7_75t_R alone, clock and data held low, fails in the same way, while the divider, the serialisers and the driver slices each find their operating point.

The flip-flop's master and slave loops have no unique solution with the clock low, and the solver does not settle on one of the two states.

The bench now ramps every supply from zero over 200 ps and starts the transient with uic, so each latch powers up into a definite state. The divider is held in reset until 700 ps, and the first register launch comes after the ring starts at 1 ns, so no result depends on the power-up state. A whole-lane deck with these registers needs the same start.

DQS receiver duty cycle below 49%
=================================

With 2-fin devices in the first inverters, clk_rise and clk_fall rose 3.1 ps later than they fell after the matching DQS crossing in benches/dev/rx_dqs_receiver.sp at ss (schematic). The duty cycle was 48.1% at ss and 48.8% at tt.

The switching threshold of the first inverter lay above the level at which the amplifier output crosses over. The inverter therefore switched late on a rising amplifier output, which is the edge that makes the output clock rise.

The first-inverter NMOS devices were widened to lower that threshold, to 3 fins at first and to 6 fins against a 3-fin PMOS device after the resizing for mismatch. With the final sizes the rise and fall delays differ by 0.06 ps at tt, 0.5 ps at ss and 0.2 ps at ff.

DQS receiver amplifier in triode
================================

In the first DQS receiver each amplifier had an 8-fin tail with its gate at vss and 2-fin NMOS mirror loads. In benches/dev/rx_dqs_receiver.sp at tt (schematic) the amplifier outputs stayed between 0.48 V and 0.56 V for a 220 mV differential input, a gain of about 0.35, and neither clk_rise nor clk_fall toggled.

The 2-fin mirror needed about 0.5 V of gate voltage to sink half of the 120 uA tail current. The output therefore sat within 60 mV of the tail node, and the input pair was in triode.

The tail was cut to 4 fins (84 uA at tt) and each mirror device widened to 6 fins. At balance the amplifier output then sat at 0.36 V, the threshold of the following inverter, with a gain of about 3. All three were later scaled up together for mismatch (see DQS receiver skew under mismatch), keeping the output near the inverter threshold.

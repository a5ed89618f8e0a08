DQS receiver skew under mismatch
================================

The receiver with 8-fin input devices, 6-fin mirrors and 2-fin and 3-fin first inverters had a skew of 0.00 ps between the rising edges of clk_fall and clk_rise without mismatch. With threshold mismatch on every device, benches/dev/rx_dqs_receiver_mismatch.sp at tt (schematic) gave a skew sigma of 6.5 ps over ten seeds, a worst skew of 12.8 ps and a worst duty cycle of 59.4%.

A 10 mV threshold shift on one device at a time moved the skew by 2.6 ps for an input device, 3.0 ps for a mirror device and 0.9 ps for a first-inverter NMOS device. A DQS crossing moves at only about 4 mV/ps at the input, so the amplifier offset of each side turns directly into edge error.

The input devices are now 32 fins, the mirrors 24 fins and the tails 8 fins, which doubles the current to keep the bandwidth, and the first inverters are 3 and 6 fins. The current rose from 190 uA to 420 uA at tt. The same testbench then gave a skew sigma of 3.2 ps, a worst skew of 6.1 ps and a worst duty cycle of 54.0% at tt, and 4.0 ps, 8.0 ps and 55.1% at ss. By the single-device shifts above scaled to the new sizes, most of what remains is amplifier offset. Halving it again would take four times the input and mirror area and about twice the current once more.

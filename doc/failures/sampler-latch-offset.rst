Sampler offset set by the latch devices
=======================================

The first sampler had a 16-fin tail, a 16-fin input pair and 4-fin latch devices. With threshold mismatch on every device, benches/dev/rx_sampler_mismatch.sp at tt (schematic) gave an offset sigma of 10.1 mV over ten seeds, against 5.3 mV expected from the input pair alone. A threshold shift of 10 mV on one device at a time moved the trip point by 10.0 mV for an input device, 9.9 mV for a latch PMOS device and 3.2 mV for a latch NMOS device.

The strong tail held the input pair's sources close to vdd, and the 4-fin latch PMOS devices could not carry the pair's current until p and n had risen close to the tail. The input pair then worked in triode and no longer isolated the latch from the inputs, so a latch PMOS threshold shift reached the input almost whole.

The tail is now 8 fins, the input pair 24 fins and the latch PMOS devices 8 fins. The same single-device test then moved the trip point by 10.0 mV for an input device, 7.2 mV for a latch PMOS device and 1.9 mV for a latch NMOS device, which gives about 7.2 mV sigma in all. Twenty seeds of the mismatch testbench gave 5.9 mV sigma and a worst case of 12.3 mV. The clk-to-q delay at 10 mV beyond the trip point at ss rose from 34.3 ps to 35.4 ps.

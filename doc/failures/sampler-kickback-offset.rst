Sampler offset from kickback into the dq source
===============================================

With the 48 ohm source on dq, the sampler in benches/dev/rx_sampler.sp (schematic) trips at -2.4 mV at tt, -1.2 mV at ss and -3.6 mV at ff without mismatch. A dq that is 1 mV below vref is therefore read as 1, and at ff a dq 3 mV below vref is too. With the first sizes (16-fin tail and input pair) the trip points were -3.1, -2.0 and -4.7 mV. A slow ramp test of the first sizes at tt with a 1 ohm dq source put the trip point within 0.5 mV of vref.

When the tail turns on, the tail node and the input drains rise by several hundred millivolts and couple into both gates. The dq pin moves up by 3.1 mV peak at tt through its 48 ohm source, while vref is held by its bypass capacitor, so the pair sees dq higher than it is at the moment of decision.

The sizes were kept, because a smaller input pair lowers the kickback but raises the mismatch offset, which is larger. The offset is reported with the source impedance that produced it. A far end of 40 ohm line in parallel with 48 ohm termination is about 22 ohm, so roughly half this offset is expected in the lane. A clock-driven compensation capacitor on each input would remove most of it and has not been tried.

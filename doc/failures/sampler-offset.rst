Sampler offset against the model's eye
======================================

The ``sampler`` bench puts a threshold shift of sigma 15 mV for a one-fin, one-finger device, scaled by one over the square root of fins times fingers, on every device of the StrongARM sampler and finds each of 20 fixed seeds' offset by a DC search. In the runs of the sampler design (schematic, ``signoff sim signoff/writepath.toml sampler`` at each corner) the offsets had a sigma of 10.9 mV at tt, 12.9 mV at ss and 11.5 mV at ff, and a worst magnitude of 31.7, 36.7 and 31.2 mV. The plan's estimate was about 6 mV sigma.

Shifting one device by 10 mV moves the trip point by 10.0 mV for an input device, 8.0 mV for a latch PMOS and -2.0 mV for a latch NMOS, and every other device by 0.3 mV or less. The latch PMOS devices have 8 fins, a third of the input pair's, and so carry most of the offset. Those sensitivities applied to the same draws predict 10.5 mV sigma at tt, and the worst seed holds a draw of 3.7 sigma on one latch PMOS.

The model's eye at 1e-12 at VREF is 0.51 UI wide at tt with the seeds' mean offset (2.1 mV) as a static shift of the threshold. With the pulses of the ss lane (ZQ codes of the earlier driver legs) the width falls by about 0.1 UI for each 10 mV of offset, and at the worst seed's offset the eye at 1e-12 has no edge within 1.5 UI of its centre. The timing margin row therefore takes the mean offset, and the margin at the worst seed's offset is left open on the pending list (``model-sampler-offset``). A sampler with latch devices of four times the fins would halve the sigma, at about twice its clock input capacitance on the byte's spine; a DRAM at such an offset would otherwise need its VREF trained per pin.

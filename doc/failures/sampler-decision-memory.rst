Sampler trip point moved by the previous decision
=================================================

The first offset search of the ``sampler`` bench stepped dq through a rising staircase, one level for each clock, with no other decision in between. At tt (schematic) the finest staircase of one seed read 00000101011, so the decisions alternated over about 1 mV around the trip point and the search stopped.

The trip point depends on the decision before it. With a decision at 60 mV below vref before every trial, and then with one at 60 mV above, the trip point after a 1 lay 0.6 to 0.8 mV above the trip point after a 0 without mismatch and with a 10 mV threshold shift on any single device. Over the 20 mismatch seeds of ``signoff sim signoff/writepath.toml sampler`` (schematic) it is 0.67 mV on average at tt, 0.87 mV at ss and 0.88 mV at ff, and 1.33 mV at most. The sampler therefore leans towards changing its output. Because a single-device shift does not move it, the effect is not caused by mismatch. The device that carries it was not isolated.

Every trial of the search now follows a preset decision, once of each sign. The offset is the mean of the two trip points, and the bench prints their difference as ``memory_mean_mv`` and ``memory_max_mv``.

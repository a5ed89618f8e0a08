Band search with the injection still on
=======================================

What was seen
-------------

The byte's band search raises ``inj_block``, releases ``pi_rst`` and counts lane 0's ``clk_div2``
in each band, keeping the band whose count is nearest 256, the count of a ring at 3 GHz. The
interpolator had no ``inj_block`` input, and nothing else blocked the injection pulses, so on the
chip every band that locks ran at exactly 3 GHz while it was counted. Every such band counted 256
and the search kept band 0, the lowest, which at tt runs free 9 % below 3 GHz, far from the band
on which the lock-range budget rests.

The benches did not show it. The cocotb bench ran each lane's ``clk_div2`` free at the band's
speed while ``inj_block`` was high, a model of an input that the interpolator did not have, and
the transistor benches took the band that the RTL found on that model. No deck connected
``inj_block`` to an interpolator.

The ``blocks`` bench now runs the search on transistors: the DQ interpolator, its divider and the
serialisers' phase loads at code 32, with ``inj_block`` high, ``pi_rst`` released and the band
stepped from 0 to 3, the ring's speed in each band taken from ``clk_div2`` and held against the
bare-ring survey (row ``band_blocked``, at most 2 %). On the design before the fix (development
run of its deck at tt, schematic) the ring ran at 2.999, 3.000, 3.000 and 3.000 GHz in bands 0 to
3 against 2.729, 3.057, 3.351 and 3.615 GHz free-running, 17.0 % off in band 3.

Cause
-----

The plan gave the logic an ``inj_block`` output for the band search, but the interpolator's port
list was drawn without it, so the output drove nothing.

Fix
---

The interpolator takes ``inj_block``. In ``pi_quadrant`` each injection path's window gate
(raw pulse, and the two phases that open the node's quarter period) gains a fourth input, a static
enable: a 12-fin device at the foot of the 6-fin stack and a 2-fin pull-up, so that with
``inj_block`` high the gate's output stays high and no pulse reaches the ring. The raw pulses still
pass, so the ph0-path pulse still writes the ring's stop latch and releases the ring from rst.
The enable device is twice a stack device's width, so in normal operation the pull-down's
resistance rises by a sixth. The wrong-polarity check is armed only while injection is not
blocked, because a free-running ring has no polarity and its check would raise a false fault,
which the logic would take for a wrong-polarity lock and answer with a lane's recovery. The
``band_blocked`` deck fails if the fault rises.

After the fix (development runs of the deck, and the same figures in the clean-clone CI run of commit 0ecd424, schematic) the ring ran at 2.737, 3.065, 3.360 and
3.624 GHz at tt, 2.666, 2.895, 3.085 and 3.245 GHz at ss and 2.489, 2.831, 3.155 and 3.459 GHz at
ff, within 0.37 % of the bare rings, and the counts keep band 1 at tt and band 2 at ss and ff, the
bands nearest 3 GHz.

The foot device moved the ``pi`` bench's figures little. In the CI run of commit 0ecd424 INL was
5.29, 5.92 and 5.75 LSB at tt, ss and ff against 5.24, 5.93 and 5.71 LSB in the run of commit
6e156bb, and DNL moved by at most 0.01 LSB. The ring phase left to move at the end of the least
settled boundary hold was 0.033, 0.091 and 0.093 LSB against 0.031, 0.088 and 0.084 LSB in the
table of the run of commit 15e4651; the hold check allows 0.1 LSB, so ff now has 7 % of it left.
With the interpolator's wire loads doubled at ss (``pi`` alone, development run) the bench still
stops on the first hold of the 127/128 deck with 0.126 LSB left to move, the figure it had before
the enable (signoff/pending, ``wire2x-pi-ss-hold``); ``make wire2x`` was not rerun as a whole.

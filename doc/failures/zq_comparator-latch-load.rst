ZQ comparator offset from its output latch
==========================================

The first zq_comparator drove a NAND set-reset latch straight from the StrongARM outputs x and y. At tt the zq bench (schematic) found pull-up code 55 and pull-down code 53, 38.6 and 40.2 ohm, where the DC sweep of the driver puts 40 ohm at codes 51 and 54. The replica itself agreed with the driver within 0.3 %, and the decisions showed the comparator switching only once zq_mid stood about 7 mV above ref.

A development deck that stepped the input difference by 1 mV a strobe, through 200 ohm from both sides, put the threshold between +7 and +8 mV with up held low. The NAND input on the side of the latch that holds its output low has its channel on, so that one of x and y carried more gate capacitance than the other, and which one depended on the last decision. The comparator therefore had a hysteresis of about 7 mV either way.

x and y now drive an inverter each, and the inverters drive a NOR set-reset latch, so x and y see equal loads in every state. The offset deck benches/dev/zq_comparator_offset.sp (schematic) steps the difference by 0.5 mV and now puts the threshold between 0 and +0.5 mV on a rising difference and between 0 and -0.5 mV on a falling one at tt, ss and ff.

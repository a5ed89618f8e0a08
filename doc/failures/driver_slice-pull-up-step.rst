Pull-up step above 1.5% at ff
=============================

The first driver slice used a 2-stack unit of single-fin slvt devices in each pull-up leg, a 3-stack unit in each pull-down leg and 240 ohm on both sides. benches/dev/zq.sp (schematic) found the 40 ohm pull-up at code 111 at ss but at code 40 at ff, where one code step moved the impedance by 1.66%.

The p devices spread more over corners than the n devices, so with that split the pull-up code had to change by 2.8 to 1 between ss and ff, against 2.4 to 1 for the pull-down. The ss code must stay below 126, which left the ff code near 40, where a binary step is too coarse.

The pull-up unit is now a 3-stack with a 175 ohm series resistor, and the pull-down unit a 4-stack with 200 ohm. A larger share of each side's impedance now sits in the legs, which narrows the pull-up code ratio to about 2.4 to 1, and the weaker unit moves both codes up. benches/dev/zq.sp then finds codes 124 (pull-up) and 121 (pull-down) at ss, and codes 52 and 55 at ff with steps of 1.49% and 1.31%. The pull-up margin is small on both counts, and a p device with less spread over corners is the only real cure.

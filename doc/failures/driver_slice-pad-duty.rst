Slow pad rise with the data switch at the rail
==============================================

With the 3-stack pull-up unit and the data switch next to the rail, benches/dev/tx_driver.sp at tt (schematic) showed the pad rising 15 ps later than it fell and a 20-80% rise time of 27 ps against 11 ps for the fall.

While a leg is off, its two code switches connect the inner stack nodes to the pad side, so they sit near the low pad level. When the data switch turns on it must first charge the drain and source capacitance of the whole stack, and the pull-up legs carry one more stack node than before.

The data switch now sits next to the series resistor in both pull-up and pull-down legs, so the code switches hold the inner nodes at the rail. The last pre-driver inverter has 26 n fins and 16 p fins so that the leg gates fall a little faster than they rise. The same bench then gives 0.6 ps between rise and fall delay and 8 to 9 ps edges. The gate edge now couples through the data switches into the pad, which leaves about 35 mV of overshoot and 40 mV of undershoot at the pad.

ZQ code at ss too close to the end of the range
==================== ======= ============ ============
case                 codes   upper margin step at code
==================== ======= ============ ============
tt                   51 / 54 33.7 / 29.3  0.93 / 0.81
ss                   99 / 97 11.2 / 10.5  0.50 / 0.45
ff                   28 / 31 48.1 / 43.6  1.48 / 1.31
ss at 0 C            78 / 81 19.6 / 16.1  0.61 / 0.52
ff at 105 C, 0.665 V 41 / 42 42.2 / 38.9  1.19 / 1.09
ss, fast passives    79 / 71 24.0 / 26.1  0.75 / 0.76
ff, slow passives    38 / 47 34.4 / 27.2  0.99 / 0.75
==================== ======= ============ ============

Code 0 lies 90 % or more of the impedance above the found code in every case. The base legs add 48 data-switch gate fins to the pre-driver's load, which slowed the pad edges at ss in benches/dev/tx_driver.sp (schematic) from 8.9 to 10.0 ps rising and from 12.0 to 13.6 ps falling. The last pre-driver stage was widened from 16 and 26 fins to 19 and 31 fins, which brought them back to 9.6 and 12.4 ps.

Inverter delay run stalled at ff
================================

The first inverter-delay deck of ``python3 -m writepath.sizing`` ran in 7 to 10 CPU seconds at tt and ss, but at ff it took 570 s and wrote 10086 time points where tt wrote 1620. A 60 ps part of the same ff deck alone took 578 s for 8780 points.

Under trapezoidal integration ngspice cut the step at ff to about 30 fs on average, far below the 0.2 ps limit. The same deck under gear integration keeps the 0.2 ps step, which points to the trapezoidal method's ringing on the fast 0 C edges rather than to the circuit.

The deck now sets ``.options method=gear``. The ff run now takes about 9 CPU seconds for 1620 points, and the tt delays moved by less than 0.01 ps against the trapezoidal run.

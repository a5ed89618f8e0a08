Ramp source out of headroom at the top of the swing
===================================================

What was seen
-------------

With 16-fin lvt steering switches and a source of two stacked 168-fin lvt devices at
210 uA, ``benches/dev/pi_front.sp`` at tt left only 92 mV between the supply and the
source's drain (``src``) at the top of the rising segment, and the switch itself dropped
about 120 mV (schematic). At 0.665 V the stack therefore left saturation near the top of
every rising segment. The first lane measured 9.0 units of current there instead of 10.5,
a 252 mV swing and a 63-code span of 87.8 ps at ss, against 77 ps at tt.

Cause
-----

The lvt switch, with its source near 0.5 V and its gate at ground, needs far more than the
25 mV that its sizing assumed, and the source stack ran at 1.25 uA a fin, where a 20 nm
stack needs well over 100 mV to stay saturated. Both come out of the same 0.665 V that
must also carry the ramp's 0.3 V swing and the sink.

Fix
---

The switches are 96-fin slvt devices. Each current source is a composite cascode: the
half at the output is slvt, so the lvt (source) or rvt (sink) half beneath it keeps its
drain about one threshold difference away and stays saturated. The source runs at
0.63 uA a fin, and the feed unit in ``pi_bias`` and the ring's copy follow the same
density and stack, so the mirror ratio and the ring current hold. The ramp capacitor is
200 fF and the current 19.5 units, which halves the bend that the coupler resistor puts
on each segment. The rvt sink puts the common mode near 0.33 V, midway between the rails.

In ``benches/dev/pi_front.sp`` the source keeps 177 mV at tt and 130 mV at ss between
the supply and its drain, and the sink keeps 145 mV and 126 mV above ground, over the
whole swing (schematic). The two ramp generators draw 0.95 mA at tt instead of 0.46 mA.

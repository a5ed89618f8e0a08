DAC buffer offset
=================

What was seen
-------------

With an lvt output device (32 fins) and an lvt mirror load, the buffer of ``pi_dac`` put
x0 1.3 to 3.0 mV below the tap level at tt and 2.2 to 7.1 mV below it at ss over the 64
codes, the worst at the upper taps (``benches/dev/pi_dac_levels.sp``, schematic). The
offset must stay below 1 mV.

After the fix below, ss devices with res_scale 0.8 and cap_scale 0.9 still gave -1.85 mV
at code 0 and -0.35 mV at code 63 (same deck, schematic).

Cause
-----

At ss the lvt output device needed about 0.4 V of gate drive for its 200 uA, so the first
stage output sat at 0.26 V while the input common mode reached 0.39 V at code 59. The
input device was left with 85 mV across it against a saturation voltage of 104 mV, and the
first stage gain fell to about 3.

With ss devices and low resistors the bias current rises by a quarter. At the bottom tap
(0.27 V) the input pair then left the 16-fin tail too little voltage, the tail current
fell below its share of the reference while the output stage kept its own, and the
mirror load no longer matched the output device.

Fix
---

The mirror load and the output device are slvt with equal current per fin, so the first
stage output sits near 0.40 V at every tap. The output device has 72 fins rather than the
64 that equal fin current would give, which centres the remaining offset. The input pair
and the tail have 32 fins each, so the tail keeps its current at the bottom tap. Offset
of x0 against the tap level over the 64 codes, from the same deck (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (mV)
     - Span against 63 steps
   * - tt
     - -0.06 to +0.14
     - 1.0008
   * - ss
     - -0.02 to +0.33
     - 1.0018
   * - ff
     - +0.04 to +0.16
     - 0.9999
   * - ss devices at 0 C
     - -0.33 to +0.00
     - 1.0023
   * - ff devices at 105 C and 0.665 V
     - +0.24 to +0.45
     - 1.0002
   * - ss devices, res_scale 0.8, cap_scale 0.9
     - -0.68 to +0.01
     - 1.0036
   * - ff devices, res_scale 1.2, cap_scale 1.1
     - +0.10 to +0.22
     - 0.9993

The DNL of the 64 levels stays within -0.011 and +0.019 LSB at all seven corners.

Mismatch
--------

The buffer offset is common to every tap, so under mismatch it adds to the common error
at the quadrant boundaries. With a threshold sigma of 15 mV over the square root of fins
times fingers, operating points at code 32 with one device threshold shifted at a time
give an offset sigma of about 5.1 mV at tt and 5.0 mV at ss (schematic). The input pair
contributes 2.6 mV for each device and the mirror load 2.2 to 2.6 mV for each device.
The old passive DAC had no such term.

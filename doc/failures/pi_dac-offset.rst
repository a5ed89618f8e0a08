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

Each side of the mirror load is a stack of four slvt devices with a shared gate, and the
output device is slvt too. The stack carries the same current per fin and unit length as the
output device, so the first stage output sits near 0.40 V at every tap. The output device has
68 fins rather than the 64 that equal fin current would give, which centres the remaining
offset over the corners. The input pair is slvt, so the tail keeps its current at the bottom
tap. Offset of x0 against the tap level over the 64 codes, from the same deck (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (mV)
     - Span against 63 steps
   * - tt
     - +0.14 to +0.15
     - 1.0000
   * - ss
     - +0.21 to +0.25
     - 1.0004
   * - ff
     - +0.15 to +0.17
     - 0.9998
   * - ss devices at 0 C
     - +0.06 to +0.09
     - 1.0001
   * - ff devices at 105 C and 0.665 V
     - +0.31 to +0.44
     - 1.0010
   * - ss devices, res_scale 0.8, cap_scale 0.9
     - +0.04 to +0.20
     - 0.9993
   * - ff devices, res_scale 1.2, cap_scale 1.1
     - +0.13 to +0.17
     - 0.9997

The DNL of the 64 levels stays within -0.012 and +0.003 LSB at all seven corners. The two
crossed temperature corners ran the deck on a copy of the corner's header with the
temperature and supply changed.

Mismatch
--------

The buffer offset is common to every tap, so under mismatch it adds to the common error at
the quadrant boundaries and moves each boundary step by twice the offset over the 2.16 mV
LSB, with alternating sign. With a threshold sigma of 15 mV over the square root of fins
times fingers, the first buffer had an input pair of 32 fins a side and a mirror of 8 fins a
side, and an offset sigma of 5.11 mV at tt, 5.02 mV at ss and 5.14 mV at ff
(``benches/dev/pi_dac_offset.sp``, code 32, schematic), about 4.7 LSB of boundary step a
sigma. Each input device gave 2.65 mV, its own threshold sigma, and each mirror device 5.30 mV
times the ratio of its gm to the input device's, 2.3 to 2.6 mV.

The deck shifts one device at a time by its own sigma, takes the change of ``dac`` against
``select`` in the operating point, and adds the changes in quadrature. It then shifts every
device at once by fixed values and compares the offset with the sum of the single shifts
(-1.04 mV against -1.00 mV at tt).

Cause
~~~~~

The input pair refers its threshold difference to the input one to one, so its area alone
sets its share. Widening the mirror helps little, because a wide mirror runs in weak
inversion, where its gm approaches the input pair's (128 fins a side still gave about 1 mV a
device). A degeneration resistor under a wide mirror leaves the first stage output at a
level that tracks the output device over neither temperature nor res_scale. A 128-fin mirror
on 3.4 kohm, centred at tt, gave a systematic offset of -2.5 to -3.6 mV with ss devices and
low resistors and +0.7 to +1.0 mV with ff devices and high resistors.

Fix
~~~

Each input is a stack of two 256-fin slvt devices (512 fins a side), and each mirror side is
the stack of four 32-fin devices above. Two stacked devices share the gate, so each counts
for about half of the input's threshold. The mirror stack has the gm of one 8-fin device, so
its share falls with the square root of its area. Contributions at tt, code 32 (same deck,
schematic):

.. list-table::
   :header-rows: 1

   * - Device
     - Threshold sigma (mV)
     - Offset for one sigma (mV)
   * - ``Nin_fb0``, ``Nin_fb1``, ``Nin_sel0``, ``Nin_sel1``
     - 0.94
     - 0.46 to 0.47
   * - ``Nload_diode0`` to ``Nload_diode3``
     - 2.65
     - 0.14, 0.17, 0.23, 0.36
   * - ``Nload0`` to ``Nload3``
     - 2.65
     - 0.14, 0.18, 0.24, 0.38
   * - ``Ntail``
     - 2.65
     - 0.08
   * - ``Nout``, ``Nsink``, ``Nbias``
     - 1.82, 1.33, 5.30
     - 0.04 or less

The offset sigma is 1.16 mV at tt, 1.18 mV at ss and 1.15 mV at ff at code 32, and 1.15 to
1.27 mV at codes 0 and 63 over the seven corners above, the largest at code 63 with ss
devices and low resistors. That is about 1.1 LSB of boundary step a sigma.

The wide input pair put about 11 fF on ``select`` and slowed the settling of a one-code step
(DAC step settling, section Wide input pair). The buffer now has 20 devices instead of 8, and
``pi_dac`` 155.

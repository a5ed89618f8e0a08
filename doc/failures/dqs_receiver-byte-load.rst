DQS receiver delay drift with a byte's sampler clocks
=====================================================

What was seen
-------------

The receiver's outputs were 8-fin inverters, sized for one sampler each. With a byte's eight sampler clock inputs on each clock and no wire, the skew at the sampler inputs (DQ at VREF against the sampler clock edge) moved by 9.1 ps at tt, 10.6 ps at ss and 8.6 ps at ff over the four drift points (0 and 105 C, 0.665 and 0.735 V). At the DRAM pads it moved by 1.8 to 2.5 ps (CI run of 87fa48a, schematic).

With the byte's clock spine added, benches/dev/rx_dqs_receiver_byte.sp (schematic, run at the four points with the header's temperature and supply replaced as in the drift bench) gave a delay from the DQS crossing at the far pads to the far sampler's clock of 73 to 93 ps at tt, a drift of 19.9 ps, and a duty cycle of 11 to 28 %. At ss and 105 C the far clock never crossed half the supply.

Cause
-----

The first inverter switched near the top of the amplifier's output swing. The output ``ra`` reached 0.50 V at 0 C but only 0.45 V at 105 C as the input devices ran out of headroom, and it slows as it approaches that level. In a copy of the development deck with the inputs lumped on the outputs and no spine, at tt and 0.665 V, the delay from ``ra`` to ``rb`` rose from 9.2 to 12.0 ps between 0 and 105 C, most of the receiver's drift. The DQ path has no matching stage, so the whole change reaches the sampler skew.

Every stage added for the byte's load drifts as well. An inverter of 4-fin devices at a fanout of four takes, at tt, 6.6 to 7.7 ps over the four points in slvt, 7.4 to 8.9 ps in lvt and 8.8 to 11.0 ps in rvt. Its delay therefore moves by 16 to 22 %, and no threshold flavour runs the other way with temperature at these supplies.

Fix
---

Each clock has a slvt buffer of 6, 24 and 96 fins a device behind the first inverter. The spine runs 160 um either way from the receiver with a sampler every 40 um, at 2 ohm/um and 0.2 fF/um, which is 64 fF of wire and about 7.4 fF of clock inputs a clock at tt. The tails were doubled to 16 fins (335 uA a side at tt). Each first inverter has a 16-fin slvt NMOS device against a 3-fin lvt PMOS device, so its threshold is near 0.2 V, below the amplifier's balance level of 0.36 V, and ``rb`` switches on the steep early part of the rise of ``ra``.

A lower threshold reduces the drift but lengthens each clock's high phase, because the falling edge is then taken late on the slow part of the amplifier output. The sampler decides on the rising edge only, and the two clocks keep equal delays. The trade at ss, in a copy of the development deck with one sampler a clock and the other inputs as capacitors, was as follows.

.. list-table::
   :header-rows: 1

   * - Tail fins
     - First-inverter NMOS fins (slvt)
     - Delay drift
     - Duty cycle
   * - 16
     - 6
     - 7.6 ps
     - 51.4 %
   * - 16
     - 10
     - 6.2 ps
     - 53.3 %
   * - 16
     - 16
     - 5.4 ps
     - 55.2 %
   * - 24
     - 16
     - 4.7 ps
     - 57.7 %

The 16-fin inverter with the 16-fin tail was kept. A buffer skewed towards the rising output (PMOS devices 1.4 to 2 times the NMOS) cut the drift at ss to 4.3 to 4.5 ps, at a duty cycle of 61 to 67 %, and was not used.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Receiver delay, development deck
     - Delay drift, development deck
     - Duty cycle
     - Skew drift at the sampler inputs, drift bench
     - Skew drift at the pads, drift bench
   * - tt
     - 30.0 to 34.1 ps
     - 4.1 ps
     - 52.8 to 55.0 %
     - 4.08 ps
     - 1.74 ps
   * - ss
     - 35.8 to 41.1 ps
     - 5.3 ps
     - 53.0 to 55.4 %
     - 6.40 ps
     - 2.48 ps
   * - ff
     - 25.6 to 28.7 ps
     - 3.1 ps
     - 52.6 to 54.8 %
     - 2.43 ps
     - 2.10 ps

The delays of ``clk_rise`` and ``clk_fall`` differ by 0.02 ps at most, and the spine accounts for 4.5 to 8.0 ps of each delay. The drift bench figures come from ``signoff sim`` runs of the bench at each corner on this design (schematic), with code 63 the worst at every corner.

At ss the 5 ps aim is still missed. There the receiver's delay rises by 3.0 ps from 0 to 105 C while the pad skew falls by 1.7 ps, so the two add up at the sampler inputs. The receiver's delay falls by 2.3 ps from 0.665 to 0.735 V, and the pad skew by 0.8 ps, which offsets part of it.

Sizing tables
=============

The tables in this folder are made by ``python3 -m writepath.sizing`` from the schematic at the tt, ss and ff corners, and they must never be edited by hand. Every file starts with a comment line that says so, followed by a CSV header. The generator writes its run folders under ``build/dev/sizing/`` and takes about 35 CPU seconds on one core for all three corners (``--corner tt`` limits it to one corner).

Each corner uses its own models, supply and temperature (tt 0.70 V at 25 C, ss 0.665 V at 105 C, ff 0.735 V at 0 C). Currents, conductances and capacitances are magnitudes, so pmos rows read the same way as nmos rows, with ``vgs_V`` meaning VSG.

Device tables
-------------

A single device of one fin and ``l=20n`` is swept with source and bulk at ground and the drain at VDD/2. The gate is swept from 0 to VDD in 5 mV steps, and every fifth point, plus the point at VDD, is written (25 mV rows). ``gmid_tt.csv``, ``gmid_ss.csv`` and ``gmid_ff.csv`` hold nmos and pmos in lvt, rvt and slvt.

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - ``corner``, ``device``
     - corner name and model name
   * - ``vgs_V``
     - gate-source voltage (VSG for pmos)
   * - ``id_uA``
     - drain current of one fin, so also the current density per fin
   * - ``gm_id_per_V``
     - gm/ID
   * - ``gm_uS``, ``gds_uS``
     - transconductance and output conductance at VDS = VDD/2
   * - ``gain``
     - intrinsic gain gm/gds
   * - ``cgg_aF``
     - total gate capacitance, overlap included, no wiring
   * - ``ft_GHz``
     - gm / (2 pi Cgg)

gm, gds and Cgg are the model's own operating-point values (``@N...[gm]``, ``[gds]``, ``[cgg]``). The generator also takes gm by finite differences of the swept drain current, gds from sweeps at VDD/2 plus and minus 10 mV, and Cgg from an ``.ac`` run at 1 GHz at VGS of VDD/2 and VDD, and it stops without writing a table when they disagree by more than 3%, 5% and 3%.

``gmid_points.csv`` gives the bias of each device at gm/ID of 5, 10, 15 and 20 per volt, interpolated on the 5 mV sweep above the gm/ID peak. Its columns are ``corner``, ``device``, ``gm_id_per_V``, ``vgs_V``, ``id_uA``, ``gain`` and ``ft_GHz`` with the meanings above. Note that fT in both tables counts only the device's own capacitance, and the 0.15 fF wire load of a circuit net will lower it a great deal for one or two fins.

Inverter delay
--------------

``inverter_delay.csv`` holds the delay of an inverter with equal nmos and pmos fins (1, 2 and 4) of one flavor (lvt or rvt). Each case is a chain of five equal inverters driven from a 15 ps edge, in which every stage drives the next stage and fanout minus one dummy inverters (FO1 or FO4). Every chain and dummy net carries the project's 0.15 fF wire load scaled by ``cap_scale``, so the figures are what a circuit net in this project sees. The third stage is measured at the mid-rail crossings.

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - ``corner``, ``flavor``, ``nfin``, ``fanout``
     - case
   * - ``rise_ps``
     - input falling to output rising
   * - ``fall_ps``
     - input rising to output falling
   * - ``average_ps``
     - mean of rise and fall

On-resistance
-------------

``on_resistance.csv`` holds one fin of each device with the gate at the rail (VGS = VDD) and the source and bulk at ground, at VDS of 10, 25, 50 and 100 mV. ``ron_ohm`` is the large-signal VDS/ID that a driver leg or a DAC switch presents, and ``rds_ohm`` is 1/gds at the same point. ``id_uA`` is the drain current. For n fins in parallel divide by n.

Summary at tt
-------------

The figures below are read from the tables, so they come from the schematic through ``python3 -m writepath.sizing``.

.. list-table::
   :header-rows: 1

   * - Figure
     - nmos_lvt
     - pmos_lvt
   * - ID per fin at gm/ID = 10
     - 8.74 uA
     - 6.59 uA
   * - fT at gm/ID = 10
     - 313 GHz
     - 226 GHz
   * - ID per fin at gm/ID = 15
     - 4.49 uA
     - 2.89 uA
   * - fT at gm/ID = 15
     - 272 GHz
     - 165 GHz
   * - Ron of one fin at VDS = 10 mV
     - 5.27 kohm
     - 7.14 kohm

An nfin=2 inverter into FO4 has an average delay of 8.8 ps (lvt) and 10.8 ps (rvt) at tt, 11.6 ps and 14.8 ps at ss, and 7.3 ps and 8.6 ps at ff.

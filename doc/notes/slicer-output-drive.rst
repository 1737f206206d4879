slicer output drive
===================

The drawn DFE core puts 34 to 40 fF of wire on each slicer output, where the schematic had assumed 8 fF, and its first floorplan gave 62 to 73 fF (``signoff extract signoff/dfe_phase.toml dfe_core``, then ``python3 -m enatrim.wireload build/extracted/dfe_core.spice``). The output inverters (0.6 µm PMOS, 2 µm NMOS) could not lift that load in time. On the extracted core at the slow corner (``signoff sim signoff/dfe_phase.toml resolve --corner slow``) op and on reached only 0.5 to 0.6 V within the evaluation half period, and the 20 mV resolve testbench failed.

The cause is the PMOS of the output inverter, which alone drives the rising edge of a return-to-zero output. It was sized for the estimated load, and its width was kept small to hold the switching point near 0.4 V, below the latch's metastable level.

The inverters are now three times wider (1.8 µm PMOS, 6 µm NMOS as two fingers). The PMOS to NMOS ratio is unchanged, so the switching point stays below the metastable level. The extra gate load on latp and latn costs less regeneration time than the stronger edge gains. The slicer cell keeps its size and its pin positions.

The slicer testbench now loads each output with 30 fF of wire and the gates of the pd and the dfemux that the output drives. With that load the 20 mV decision time at the slow corner is:

.. list-table::
   :header-rows: 1

   * - Inverter (PMOS / NMOS)
     - 20 mV decision (ps)
     - Unresolved cases
   * - 0.6 µm / 2 µm, one finger
     - 624
     - 2 of 12
   * - 1.2 µm / 4 µm, one finger
     - 504
     - 0 of 12
   * - 1.8 µm / 6 µm, one finger
     - 486
     - 0 of 12
   * - 1.8 µm / 6 µm, NMOS in two fingers (drawn)
     - 470
     - 0 of 12

The drawn size leaves 90 ps of the 560 ps that the slicer may take at the slow corner.

The resolve testbench on the extracted core at the slow corner took four attempts. The first three were run with the h1 code given by hand (-19, the short channel's code at slow, and 0), feeding the extracted netlist to ``benches/resolve.py`` through a development script that is not in the repository; the last is the sign-off run.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Slicer output wire (fF)
     - 20 mV resolve at slow (ps)
   * - first floorplan (pds and mux to the right of the trim DAC), first inverters
     - 62 to 72
     - undecided, op and on short of half supply
   * - first floorplan, inverters three times wider
     - 63 to 73
     - 785 to 827 (``signoff sim signoff/dfe_phase.toml resolve --corner slow``)
   * - pds over the slicer rows and the mux in the channel beside the slicer outputs
     - 34 to 40
     - 717 (code -19)
   * - the mux's input NAND stacks at 2.8 µm instead of 1.4 µm
     - 34 to 40
     - 677 (code -19), 684 (code 0)

On the third attempt the latch node of the selected slicer crossed half supply about 250 ps after the clock, its output 280 ps later, and the mux took about 150 ps more, of which about 90 ps went to the NAND stack that pulls nap down. Doubling that stack's NMOS adds little to the slicer output's load, which is mostly wire. Widening the mux's output PMOS from 2.6 µm to 3.9 µm as well gained 3 ps in a copy of the extracted netlist, so it was not drawn. The remaining time is the slicer's regeneration with its drawn parasitics and the clock's slope on 89 fF of wire.

A wider slicer inverter would recover little more. With 70 fF of wire in the slicer testbench at the slow corner the drawn size decides 20 mV in 574 ps and a 2.4 µm / 8 µm inverter in 554 ps. These two runs used the slicer testbench with its wire capacitor changed, and that deck is not in the repository.

The threshold testbench still finds no decision with both outputs above 0.6 V at any of the three corners. It counts more decisions with both outputs below 0.6 V at the end of the clock half at slow (34 of 144, against 9 with the first inverters), because the wider inverter gates load latp and latn. These are bisection steps within microvolts of the threshold, and the testbench keeps its first output load of 5 fF of wire, on which the first inverters were not too slow.

The drawn figure comes from the schematic with ``python3 -m enatrim.spice benches/slicer_resolve.sp --corner slow --rundir build/runs/slicer_resolve_slow``. The other rows were run from the same deck with the inverter widths changed in a copy of the slicer netlist, which is not in the repository. The threshold figures come from ``python3 -m enatrim.spice benches/slicer_threshold.sp --corner typical --rundir build/runs/slicer_threshold_typical`` and the same at the other corners. The count of 9 was taken at slow on a copy of the netlist with the first inverter sizes.

bias input headroom at the crossed corners
==========================================

The ibias input must sit at least 0.45 V below vdd at every corner, crossed ones included, so that a real PMOS source feeding it keeps its headroom (Enatrim architecture, Blocks and ports). In the previous cell the input sat 0.140 V below vdd at slow_cold, 0.246 V at slow_bcs and 0.447 V at fast_hot, and the DAC copier's cascode was in triode at slow_cold (vds - vdsat = -31 mV). The same bench on that cell also gave 0.349 V at typical and 0.246 V at slow.

Cause
-----

The input node carried the diode of four reference units with a second stack of four above it as a level shift (note bias mirror accuracy), so its voltage was two gate-source drops at 25 µA a unit, the upper one raised by body effect. The level shift also set the gate of the cascode above the DAC copier, whose drain had to reach the PMOS diode's gate. Both drops grow at low temperature and in the slow process, and the supply is lowest at the slow crossings.

Fix
---

The input is now a plain NMOS diode, M1, of 20 units (4 µm / 1 µm) at 5 µA each, so it sits one gate-source drop above vss at a low current density (0.22 to 0.38 V). One unit of the same size, M2, copies 5 µA into a PMOS diode, and the PMOS copies give 25 µA into a single CTLE tail unit (M8, which drives nbias_ctle) and 5 µA into the unchanged DAC reference (M9, nbias_dac).

The lv NMOS copies badly at a drain voltage other than its diode's. One unit gains about 5 % per 100 mV of drain voltage at 0.5 µm and still 3 % at 4 µm (typical), and the copier's drain would sit at the PMOS gate, which moves with vdd. M2 is therefore cascoded by M3, whose gate vcas comes from a replica stack (M10 on M11, the cascode and one input unit, fed 5 µA by M7), so the copier drain sits within 17 mV of the input at every corner (``copy_drain_offset_mv``). The PMOS units are 16 µm / 4 µm. At 8 µm / 2 µm one unit already changed by only about 0.3 % per 100 mV, and the longer unit took the nbias_ctle reference at fast_hot from 25.63 to 25.47 µA. The copier's cascode is 8 µm / 0.5 µm, so its low vdsat fits under the PMOS gate at slow_cold.

The loop through M3, M4 and M7 also has a state with no current (vcas at vss, pgate at vdd). The start-up device M12 pulls pgate down while vcas lies below ibias, and it is off once vcas rises above ibias (``startup_leak_pa`` is at most 14 pA, at fast_hot). The ports are unchanged. The block draws 40 µA from vdd instead of 30 µA.

``benches/bias_dc.sp`` prints the input voltage (``ibias_v``) and its headroom below vdd (``ibias_headroom_v``), the currents at the loads, vds - vdsat of the eleven mirror devices with their minimum (``sat_min_mv``), and a start-up transient from zero with vdd and ibias ramped over 1 µs (``startup_us``, the time at which nbias_dac reaches 90 % of its operating point). In simulation the ramp also comes up without M12 through leakage, so the bench cannot show that M12 is needed.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Tried
     - Result
   * - level-shift stack (previous cell)
     - headroom 0.140 V at slow_cold, 0.246 V at slow and slow_bcs, 0.447 V at fast_hot
   * - low-voltage cascode on the 25 µA reference unit, nbias_ctle taken from the input
     - not built, because one unit's vdsat is 0.20 V at fast_hot against a gate-source voltage of 0.33 V, so the unit and its cascode cannot both saturate under the input
   * - plain input diode with an uncascoded copier
     - not built, because of the copy error against drain voltage given above
   * - cascoded copier, PMOS units 8 µm / 2 µm
     - nbias_ctle reference 25.63 µA and DAC reference 5.12 µA at fast_hot
   * - the same with the cascodes at 16 µm / 1 µm
     - copier drain still 16 mV above the input at fast_hot, replica cascode at vds - vdsat = -5 mV
   * - cascodes 8 µm / 0.5 µm, PMOS units 16 µm / 4 µm (this cell)
     - nbias_ctle reference 25.47 µA and DAC reference 5.09 µA at fast_hot, every figure below

The attempts after the previous cell and the single-unit figures above were run on edited copies of the netlist and on scratch decks with the kit's corner models. They are not kept.

Results
-------

The figures come from the schematic, at the locked corners with ``python3 -m enatrim.spice benches/bias_dc.sp --corner typical --rundir build/runs/bias_dc_typical`` (and the same with ``slow`` and ``fast``), and at the crossings with ``python3 -m enatrim.crossed --benches bias_dc``, the command behind ``make crossed-corners CROSSED_BENCHES=bias_dc``. The nominal references are 25 µA and 5 µA. The tails (m = 40 at 0.3 V) and DAC units (m = 8 at 0.5 V) are the bench's loads, whose drain voltages differ from the reference diodes', as before.

.. list-table::
   :header-rows: 1

   * - Corner
     - ibias input (V)
     - Headroom (V)
     - nbias_ctle reference (µA)
     - nbias_dac reference (µA)
     - Tail (mA)
     - DAC unit (µA)
     - Lowest vds - vdsat (mV)
     - Start-up (µs)
   * - typical
     - 0.307
     - 0.893
     - 25.19
     - 5.035
     - 0.947
     - 5.17
     - 172 (M1)
     - 1.07
   * - slow
     - 0.308
     - 0.832
     - 25.05
     - 5.006
     - 0.937
     - 5.07
     - 141 (M10)
     - 1.20
   * - fast
     - 0.298
     - 0.962
     - 25.38
     - 5.074
     - 0.962
     - 5.30
     - 189 (M1)
     - 0.91
   * - slow_cold
     - 0.384
     - 0.756
     - 24.80
     - 4.959
     - 0.889
     - 4.98
     - 100 (M3)
     - 1.11
   * - fast_hot
     - 0.222
     - 0.918
     - 25.47
     - 5.091
     - 1.002
     - 5.33
     - 39 (M10)
     - 0.96
   * - slow_bcs
     - 0.308
     - 0.832
     - 25.05
     - 5.006
     - 0.937
     - 5.07
     - 141 (M10)
     - 1.19
   * - fast_wcs
     - 0.298
     - 0.962
     - 25.38
     - 5.074
     - 0.962
     - 5.30
     - 189 (M1)
     - 0.92

The headroom is at least 0.756 V at every corner. The references lie within -0.8 % and +1.9 % of nominal, against -1.7 % and +1.1 % in the previous cell, and the loads' currents moved by less than 2.5 %. The lowest margins at fast_hot belong to the diode-connected M10 and M1 (39 and 54 mV), and the copier M2 keeps 71 mV there. The bias block is not run at the skewed crossings, and the lane was not rerun with this cell.

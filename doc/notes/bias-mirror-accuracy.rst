bias mirror accuracy
====================

The first cut mirrored ibias from a diode of four reference units into a PMOS copier, which then sourced 25 µA into a separate nbias_ctle diode and 5 µA into the nbias_dac diode. The copier devices saw drain voltages 0.2 V away from their diodes, so the nbias_ctle reference carried 27.7 µA instead of 25 µA at typical. Narrowing the PMOS to bring the drain voltages together fixed typical, but the PMOS gate then moved with vdd and the reference spread from 22.9 µA (slow) to 27.1 µA (fast).

The reference is now the input diode itself (four units at 25 µA each) with a second stack of four units above it as a level shift, so nbias_ctle needs no copy. The single unit that feeds the DAC copier is cascoded by one unit whose gate is the ibias node, which holds its drain at nbias_ctle. The nbias_ctle reference now carries 24.8 µA and the DAC reference 4.95 to 5.05 µA at all three corners. The remaining 0.2 µA is the 1 MΩ of the bench source.

The figures come from the schematic with ``python3 -m enatrim.spice benches/bias_dc.sp --corner typical --rundir build/runs/bias_dc_typical``, and the same with ``slow`` and ``fast``. The corner runs of the first cut and its PMOS width sweep were not kept.

The level-shift stack put the ibias input two gate-source drops above vss, too close to vdd at the slow corners, and the cell was later rebuilt around a plain input diode with a cascoded copier (note bias input headroom at the crossed corners).

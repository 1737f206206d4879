ctle boost ceiling
==================

The first cut used input devices of 100 µm / 0.13 µm and a 700 Ω degeneration resistor. It reached only 1.3, 4.9, 7.1 and 8.4 dB of peaking at 625 MHz for codes 0 to 3, and the highest code flattened near 9 dB above DC whatever the boost capacitance. The operating point showed why: at 1 mA the input device has an output conductance near 1 mS, so once the boost capacitors short the degeneration the 314 Ω rsil load is shunted by about 1 kΩ and the high-frequency gain drops by 2.5 dB. Widening the device to 200 µm raised gm to 15 mS but left the conductance as it was.

The input devices are now 300 µm / 0.2 µm (gm 17.7 mS, output conductance 1.1 mS), the degeneration resistor is 841 Ω and the boost switches are 40 µm wide, which keeps their on-resistance well below the capacitor impedance. The longer and wider gate also lowers the gate-source voltage (this process has a lower threshold at 0.2 µm than at 0.13 µm), so the sources sit at 0.39 V and each m = 40 tail carries 0.98 mA instead of 0.93 mA. Peaking at typical is now 3.1, 8.1, 10.6 and 12.0 dB at a DC gain of -3.5 dB.

The figures of the present sizes come from the schematic with ``python3 -m enatrim.spice benches/ctle_ac.sp --corner typical --rundir build/runs/ctle_ac_typical``. The first cut and the wider device were simulated in prototype decks that are not in the repository.

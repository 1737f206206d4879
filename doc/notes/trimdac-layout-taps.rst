Taps beside gates in the trim DAC layout
========================================

The first drawing of the code latches placed a ptap and an ntap 0.3 µm from the latch transistors and failed
pSD.j (pSD within 0.3 µm of an NMOS gate) and pSD.i (pSD enclosure of a PMOS gate under 0.3 µm). Magic
generates pSD itself. It grows a ptap by only 0.03 µm and a PMOS gate by 0.3 µm, and it cuts the pSD 0.03 µm
round every ntap, so a ptap must stand at least 0.33 µm from an NMOS gate and an ntap 0.33 µm from a PMOS gate.
The taps now stand 0.4 µm from the latch and enable-gate diffusions.

The same drawing put each latch's ntap in a well 1.45 µm wide, and the lvs item found seven pnpMPA and one PMOS
where the schematic has 53 PMOS. Magic writes nBuLay over every well that holds an ntap, and when it reads the
GDS back for extraction it takes pdiff inside an nBuLay island narrower than 2.28 µm for a pnpMPA emitter.
Every tapped well is now wider than 2.28 µm.

Slicer threshold deck range at fast
===================================

``benches/slicer_threshold.sp`` at the fast_wcs crossing (ff, 1.26 V, -40 °C, wcs passives) gives a trim range of 51.3 mV and a threshold range of 58.5 mV, against at least 80 mV and about 150 mV. The same deck at the locked fast corner gives 49.9 mV and 56.8 mV, so the miss is not made by the crossing. ``benches/dac_transfer.py --short`` gives ±82.9 mV of trim at fast.

Cause
-----

Not established. The two decks take their DAC reference differently. ``slicer_threshold.sp`` feeds nbias from an ideal 5 µA source into a 1 µm by 1 µm NMOS diode, while ``dac_transfer.py`` runs the bias block from its 100 µA input, so the unit current of the DACs need not be the same in both. The input common mode is 1.05 V in both at 1.26 V. The deck's first step at fast (1.95 mV) and its steps at the 1.14 V crossings (3.2 to 3.8 mV) are of the same order as the transfer deck's.

Status
------

Not mended. The trim DAC was not changed here, and the deck's reference was not changed, because its figures at the locked corners would change with it. Before the deck's range is read as the DAC's, its reference must be made the bias block's or shown to set the same unit current.

The figures come from ``make crossed-corners CROSSED_BENCHES=slicer_threshold`` (fast_wcs) and ``python3 -m enatrim.spice benches/slicer_threshold.sp --corner fast --rundir build/runs/crossed/locked/slicer_threshold_fast``, schematic.

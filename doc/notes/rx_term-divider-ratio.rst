rx_term divider ratio
=====================

The first cut of the tap divider had PMOS of 4 µm and 2 µm in its legs. Their on-resistance was a quarter of the leg resistance, and because the upper PMOS has its source about 0.2 V above the tap it sees a larger source-gate voltage than the lower one, so the 2:1 width ratio did not give a 2:1 resistance ratio. The tap settled at 0.695 vdd (0.834 V) and the divider drew only 65 µA.

The PMOS were widened to 16 µm (two fingers) and 8 µm (one finger), which puts the tap at 0.669 vdd (0.803 V) and the divider at 80 µA at typical. The precharge copy was widened in the same way, so it still matches the divider exactly.

The figures come from the schematic with ``python3 -m enatrim.spice benches/term_powerup.sp --corner typical --rundir build/runs/term_powerup_typical``, one of the runs of ``make term-powerup``. The first-cut figures were taken with the same testbench on the earlier divider, and that run was not kept.

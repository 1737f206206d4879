clkmux late clock minimum delay
===============================

The first clkmux took its late cell from the clk_s predriver output. At late code 0 clk_late then rose 183 ps after clk_s at typical (310 ps with a 10 kΩ cell resistor), far above the decision time of about 80 ps at 250 mV of overdrive. The late cell delay added to the predriver and the two output inverters, and the slow node carried about 15 fF with every unit switched off.

The slow node is now a second copy of the mux output NAND, driven from ma and mb in parallel with the clk_s path, with 6 kΩ in its pull-up. Its switches are 0.3 µm per unit. clk_late then started 64 ps after clk_s at code 0 (typical). The plate ties added later (see clkbuf cph delay line) raise this to 88 ps, and the code reaches 509 ps at code 15.

The figures come from the schematic with ``python3 -m enatrim.spice benches/clkmux_delay.sp --corner typical --rundir build/runs/clkmux_delay_typical``. The runs of the first versions were made with the same testbench and not kept.

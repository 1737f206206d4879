clkbuf cph delay line
=====================

The first cph line had eight cells, each one inverter driving 10 kΩ rppd into a node with switched cap_cmim units, and the next cell's inverter took that slow node directly. Three faults showed up.

* The cell delays did not add. A slow input edge also slowed the inverter's own output, so the delay of a loaded cell depended on whether its neighbour was loaded. At typical the steps spread from 19 to 78 ps.
* At the slow corner consecutive loaded cells no longer swung through the next threshold. At code 31 the seventh node swung only between 0.87 and 1.14 V and clk_cal stopped.
* With a sharpening inverter added to every cell, each cell was non-inverting and the threshold errors of the sharpeners added up in one direction. clk_cal duty fell to 35 % at code 31 (typical), and at the slow corner the high pulse vanished at codes 29 to 31.

Each cell now has a small sharpening inverter ahead of its driver, so the cell delays add, and every second cell inverts once more, so the threshold errors of neighbouring cells cancel. A switched-off unit left its bottom plate floating, and its charge depended on the code history, so at the slow corner one code read about 15 ps apart between a code sweep and a static run. Each unit group now has a 0.3 µm PMOS, on while its code bit is low, that ties the open plate to the rc node. The same tie is used in the clkmux late cell.

The testbench first took each delay from a clk_q edge near the end of a code window, and the matching clk_cal edge then left the window under the next code. It now takes the clk_cal edge in the last period of the window and the clk_q edge less than a period before it. At the slow corner the whole line delay reaches 3.4 ns, so each code now holds for four periods.

The figures come from the schematic with ``python3 -m enatrim.spice benches/clkbuf_phase.sp --corner <corner> --rundir build/runs/clkbuf_phase_<corner>``, run on each version of the line in turn (first line, sharpeners, alternating cells, plate ties with longer code windows). Only the present version can be rerun. The static checks of single codes were exploratory decks that are not in the repository.

This line was replaced by a two-cell line with a finer step, see the clkbuf cph step note.

Late clock against slicer decision time
=======================================

Design
------

In tracking, the pd at each slicer records a decision that is still open at clk_late, with its value, and the offset loop votes on these late flags (Enatrim architecture, Offset reduction). The decision time of the StrongARM slicer falls as the overdrive rises, so one fixed clk_late delay cannot serve every channel and corner. A delay that suits 100 mV of overdrive (long channel) sees no late decision at 250 mV (short channel), and a delay that suits 250 mV finds every decision late on the long channel. clkmux therefore sets the delay of clk_late after clk_s with a 4-bit code (late3 is the MSB), so that the logic can hold clk_late where only some of the selected decisions are late. The code must span the decision time from about 250 mV down to about 10 mV of overdrive at every corner.

Testbenches
-----------

``benches/slicer_resolve.sp`` drives one slicer, with its threshold and trim DACs at code 0, from 350 Ω per side at the corner's input common mode (0.70, 0.90 and 1.05 V at slow, typical and fast). The clock comes from 200 Ω with 50 ps edges. The threshold is found by bisection, and the decision time is taken from the rising clock at half supply to the firing output at half supply, as the worst of both polarities, at 1, 5, 20, 50, 100 and 250 mV beyond the threshold. The bench has no 10 mV point.

``benches/clkmux_delay.sp`` drives clk_data and clk_cal from 100 Ω with 50 ps edges and loads clk_s with the clock gates of two slicers and their DACs, and clk_late with two pd. It steps the late code from 0 to 15 with cal low and measures clk_late rising after clk_s rising, both at half supply.

Both delays are counted from the slicer clock's rising edge at half supply, so they can be compared directly. The clock edge at the slicer differs between the two benches (a 200 Ω source in one, the clkmux driver in the other), and the pd flip-flop's setup time at clk_late is not included.

Results
-------

Decision time (ps) against overdrive beyond the threshold:

========  =====  =====  =====  =====  ======  ======
Corner    1 mV   5 mV   20 mV  50 mV  100 mV  250 mV
========  =====  =====  =====  =====  ======  ======
typical   396    324    266    230    206     180
slow      572    466    382    330    296     260
fast      288    238    198    172    154     136
========  =====  =====  =====  =====  ======  ======

Every decision resolved, and the threshold lay within 0.02 mV of zero at every corner.

clk_late after clk_s (ps) over the late code:

========  ======  =======  ================  ================
Corner    Code 0  Code 15  Smallest step     Largest step
========  ======  =======  ================  ================
typical   64      548      28                43
slow      82      747      36                59
fast      52      412      21                31
========  ======  =======  ================  ================

The delay rises with every code at every corner.

Coverage
--------

At every corner the late code spans the decision times at 100 and 250 mV, and also those from 1 mV up, with margin at both ends (code 0 lies 84 to 178 ps below the 250 mV decision time, and code 15 lies 124 to 175 ps above the 1 mV one). The decision time at 10 mV was not simulated because the resolve testbench has no such point. It lies between the 5 and 20 mV figures, inside the range at every corner.

A fixed delay cannot serve over corners, because the decision time at 100 mV runs from 154 ps (fast) to 296 ps (slow), a wider spread than the 18 to 36 ps between 100 and 250 mV at one corner. The code therefore answers the concern for range.

Its resolution is another matter. One step (21 to 59 ps) is as large as the whole difference between 100 and 250 mV of overdrive at the same corner (18 to 36 ps). An offset of 20 mV at 100 mV of overdrive moves the decision times of the selected ones and zeros apart by roughly 10 to 20 ps (interpolated from the table), less than one step, so clk_late can sit between codes where the late flags of both kinds change together, and the logic may see all or none of them late. Whether the late-flag vote still finds the sign of the offset needs the pd's setup time and a run of the tracking loop on the model with these figures, which was not done here.

Runs
----

All runs used ``python3 -m enatrim.spice benches/<testbench> --corner <corner> --rundir build/runs/review/<folder>`` from the repository root with the schematic netlists in place at the time.

==========================  =======  =========  ================
Testbench                   Corner   CPU (s)    Folder
==========================  =======  =========  ================
slicer_resolve.sp           typical  78.6       resolve_typical
slicer_resolve.sp           slow     75.9       resolve_slow
slicer_resolve.sp           fast     65.9       resolve_fast
clkmux_delay.sp             typical  112.1      clkmux_typical
clkmux_delay.sp             slow     110.4      clkmux_slow
clkmux_delay.sp             fast     103.6      clkmux_fast
==========================  =======  =========  ================


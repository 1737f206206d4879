clkmux fine late steps
======================

Tracking needs clk_late inside the spread of the selected decision times, which is less than 10 ps wide on the
link model at typical, while one step of the 4-bit late code was 17 to 26 ps. clkmux now has three fine late
bits below the coarse code (late0 to late2, with the coarse units on late3 to late6), so the late code has seven
bits and one code step is about 2.6 ps at typical.

Design
------

Each fine bit switches a minimum nmos gate (0.3 µm by 0.13 µm, two and four of them for the upper bits) onto
xr, the node between the late NAND's pull-ups and r1, through a 0.3 µm nmos switch. An inverter of the bit
drives a tie that holds the open gate at vss, so an unselected cell carries no charge history. Charge taken at
xr comes through the pull-up devices and not through r1, so a cell there moves clk_late by a fraction of what
the same cell moves it on x, and the switch junctions alone are small enough for the step.

Attempts
--------

All attempts were run at typical with ``python3 -m enatrim.spice benches/clkmux_delay.sp --corner typical
--rundir build/runs/track/NAME`` on the schematic of the time (a second variant in each pair from a renamed
copy of the netlist in the run folder). The fine figures are taken at coarse code 4.

.. list-table::
   :header-rows: 1

   * - Fine cell
     - Coarse code 0 (ps)
     - Fine step, smallest to largest (ps)
     - Fine range (ps)
   * - gate on x, channel from the inverted bit, 0.3 by 0.3 µm
     - 120.2
     - 4.3 to 4.7
     - 31.8
   * - switch and gate on x, 0.3 by 0.2 µm
     - 109.5
     - 5.3 to 8.5
     - 53.1
   * - switch and gate on x, 0.3 by 0.13 µm
     - 109.5
     - 4.5 to 7.7
     - 47.4
   * - switch and gate on xr, 1 by 0.5 µm
     - 97.4
     - 5.2 to 8.2
     - 48.4
   * - switch and gate on xr, 0.3 by 0.13 µm (kept)
     - 97.4
     - 1.6 to 3.1
     - 18.3

The first cell loaded x with its depletion charge whatever the bit, so code 0 rose by 34 ps. On x the switch
junctions alone gave about 5 ps a step.

Results
-------

From ``benches/clkmux_delay.sp`` on the schematic, ``python3 -m enatrim.spice benches/clkmux_delay.sp --corner
NAME --rundir build/runs/track/clkmux_NAME`` (typical from the kept attempt above). The figures before the
change are those of the note clkmux late code at slow and cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical before
     - typical after
     - slow before
     - slow after
     - fast before
     - fast after
   * - clk_late after clk_s, coarse code 0 (ps)
     - 86.6
     - 97.4
     - 111.8
     - 127.2
     - 68.8
     - 76.6
   * - clk_late after clk_s, coarse code 15 (ps)
     - 400.2
     - 410.5
     - 536.4
     - 549.4
     - 297.0
     - 304.7
   * - coarse step, smallest to largest (ps)
     - 17.0 to 26.0
     - 17.0 to 26.0
     - 22.5 to 34.9
     - 22.3 to 34.8
     - 12.4 to 19.6
     - 12.4 to 19.6
   * - fine step at coarse code 4, smallest to largest (ps)
     -
     - 1.6 to 3.1
     -
     - 2.2 to 4.1
     -
     - 1.3 to 2.4
   * - fine range at coarse code 4 (ps)
     -
     - 18.3
     -
     - 23.4
     -
     - 14.1
   * - coarse step from code 4 to 5 (ps)
     -
     - 19.7
     -
     - 27.1
     -
     - 14.1
   * - supply power, code 0 (µW)
     - 266
     - 270
     - 240
     - 244
     - 296
     - 300
   * - supply power, coarse code 15 (µW)
     - 294
     - 298
     - 264
     - 267
     - 326
     - 330

The fine range at coarse code 4 stays within one coarse step at every corner, so the seven-bit code rises at
every step there, and the largest gap to the next coarse code at the locked corners is 3.7 ps (slow). The fine
bits were swept at coarse code 4 only.

At the slow and cold crossing (``python3 -m enatrim.crossed --benches clkmux_delay --crossings slow_cold
--rundir build/runs/track/crossed --out build/runs/track/crossed.csv --jobs 1``) the bench passes, with clk_late
at coarse code 15 at 591.0 ps (579.0 ps before), coarse steps of 24.4 to 37.4 ps and fine steps of 1.8 to
3.3 ps. There the fine range is 19.3 ps against a coarse step of 29.3 ps from code 4 to 5, which leaves a gap of
about 10 ps that the late code cannot reach. The other crossings were not run again. The added cells raise the delay at code 0 by about 11 ps and the supply power by about 4 µW for each
clkmux at typical.

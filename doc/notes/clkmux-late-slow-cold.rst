clkmux late code at slow and cold
=================================

At the slow and cold crossing (ss, 1.14 V, -40 °C, wcs passives) the late code sweep of ``benches/clkmux_delay.sp`` read 675 ps at code 13 and 746 ps at code 14, and at code 15 clk_late did not rise within its period at all (the sweep read the next period's edge, 1734 ps). With code 15 held static clk_late stayed low. A pd on that code would never see a late decision.

Cause
-----

The slow node x charges through the pull-up NAND and 6 kΩ rppd while the clock is high, and is reset while it is low. clk_late rises only if x crosses the threshold of its sense inverter within that half period. At the locked slow corner code 15 reached 691 ps. At slow and cold the rppd is at its highest and the pull-up PMOS at its weakest, so codes 14 and 15 moved to the end of the half period and past it.

Fix
---

The unit capacitor of the late cell is now 1.3 µm by 1.3 µm (about 2.7 fF) instead of 1.52 µm by 1.52 µm, which scales every code's added delay by about 0.73 and leaves the resistor and the code weights alone. The steps shrink by the same factor, which also narrows the gap between a step and the decision-time spread.

Attempts
--------

Each attempt was run on the clock mux deck cut to 9.6 ns with code 15 held static at slow and cold.

.. list-table::
   :header-rows: 1

   * - Unit capacitor (µm)
     - clk_late after clk_s at code 15 (ps)
     - clk_late high time (ps)
   * - 1.52 by 1.52
     - no edge
     - 0
   * - 1.36 by 1.36
     - 620
     - 410
   * - 1.3 by 1.3 (kept)
     - 579
     - 458
   * - 1.25 by 1.25
     - 546
     - 490

Results
-------

From ``benches/clkmux_delay.sp`` on the schematic. The crossing comes from ``make crossed-corners`` and the locked corners from ``python3 -m enatrim.spice benches/clkmux_delay.sp --corner NAME``. The locked figures before the change are those of the clkmux first cut.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical before
     - typical after
     - slow before
     - slow after
     - fast before
     - fast after
     - slow_cold before
     - slow_cold after
   * - clk_late after clk_s, code 0 (ps)
     - 88.4
     - 86.6
     - 113.9
     - 111.8
     - 70.2
     - 68.8
     - 121.9
     - 119.7
   * - clk_late after clk_s, code 15 (ps)
     - 508.7
     - 400.2
     - 690.8
     - 536.4
     - 378.1
     - 297.0
     - no edge
     - 579.0
   * - late step, smallest (ps)
     - 23.1
     - 17.0
     - 31.1
     - 22.5
     - 17.1
     - 12.4
     - 34.8
     - 24.6
   * - late step, largest (ps)
     - 33.5
     - 26.0
     - 45.8
     - 34.9
     - 24.7
     - 19.6
     - 987.1
     - 37.5
   * - supply power, code 0 (µW)
     - 266
     - 266
     - 240
     - 240
     - 296
     - 296
     - 241
     - 241
   * - supply power, code 15 (µW)
     - 301
     - 294
     - 259
     - 264
     - 336
     - 326
     -
     - 264

Code 15 now rises at 579 ps at slow and cold, 221 ps inside the half period. The range still covers the slicer's decision times at 100 to 250 mV of overdrive, which ``benches/slicer_resolve.sp`` gives as 248 to 282 ps at slow and cold and 180 to 204 ps at the fast and hot crossing. The slow and cold power at code 15 before the change was not kept.

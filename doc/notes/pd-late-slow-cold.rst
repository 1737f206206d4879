pd late flags at slow and cold
==============================

At the slow and cold crossing (ss, 1.14 V, -40 °C, wcs passives) ``benches/pd_flags.sp`` failed four of its ten reads. Every decision that came 200 ps after clk_late (reads 0, 1, 4 and 7) left its late flag clear, while the decision 35 ps after clk_late (read 9) still set one. The three locked corners passed.

Cause
-----

A late flag is set through a stack of four NMOS devices in series (en, op or on, clk_late, open) against the weak keeper of the flag latch. The stack conducts only while op and clk_late are both high, which for a decision 200 ps after clk_late is about 190 ps at the pd pins. At -40 °C and 1.14 V the 0.5 µm stack brought xlu through half the supply only 50 ps before clk_late fell, and no lower than 0.40 V. The other side of the latch had not yet turned its keeper off, so xlu was restored. A decision just after clk_late has about 350 ps, which was enough.

Fix
---

The eight devices of the two late stacks (MN36 to MN39, MN43 to MN46) are 1 µm wide instead of 0.5 µm. At slow_cold xlu now falls through half the supply 110 ps before clk_late falls, and the latch flips. op and on each carry 0.5 µm more gate, and clk_late 1 µm more for each pd.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Late stack width
     - Result at slow_cold
   * - 0.5 µm (first cell)
     - four reads failed, xlu through half the supply 50 ps before clk_late falls, lowest 0.40 V
   * - 0.8 µm
     - every read passed, xlu through half the supply 95 ps before clk_late falls
   * - 1 µm (this cell)
     - every read passed, 110 ps before clk_late falls

The attempts were run on edited copies of the pd netlist, which are not kept.

Results
-------

From ``make pd-flags`` (typical, slow, fast) and ``make crossed-corners CROSSED_BENCHES=pd_flags`` (slow_cold), schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - slow_cold
   * - pd_flags failures, before and after
     - 0, 0
     - 0, 0
     - 0, 0
     - 4, 0
   * - op to up (ps)
     - 202
     - 280
     - 143
     - 280
   * - pd power (µW), before and after
     - 35.5, 38.0
     - 31.5, 33.5
     - 40.5, 43.3
     - 26.8, 32.8
   * - pd_select failures
     - 0
     - 0
     - 0
     -
   * - select settled before this phase's clk_s edge (ps)
     - 264
     - 51
     - 413
     -

The pd_select figures were taken with the slicer, thdac and trimdac as now merged, so they differ from the DFE phase document's earlier run for more reasons than this change.

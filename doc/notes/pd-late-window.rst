pd late window
==============

In the first pd the node open (nor of op and on, transparent while clk_late is low) was pulled down by two series 0.3 µm devices. A decision 45 ps before clk_late left open at 0.8 V when clk_late rose, the keeper restored it to high and the decision was recorded as late. The pull-down is now 0.6 µm, and a decision 45 ps before clk_late at the pd pins is recorded as early at all three corners, one 35 ps after it as late.

The figures come from the schematic with ``python3 -m enatrim.spice benches/pd_flags.sp --corner typical --rundir build/runs/pd_flags_typical``, and the same with ``slow`` and ``fast``.

pd sneak path and enable race
=============================

In the first pd the fired stacks and the late stacks met at one node (com) above a single en device. With en low and up already set, a late op of the slicer that was not selected pulled xlu down through the late stack, com and the up stack into the low xup, and lateup was set (Design review, case 16). ``benches/pd_flags.sp`` reproduces it on the first cell at typical, with xlu at -0.03 V. Tracking votes only on reads that hold up and dn, which is exactly when this path is open. The same cell let en follow sel without a latch, so a select that rose while op was still high in its reset tail counted that decision, and com had no DC path while en was low.

The pd now gives each of its four stacks its own en device next to the flag node, and en comes from a latch that is transparent only while op and on rest low. Every internal stack node is tied to a rail while the device above it is off. On the first cell the testbench fails read 5 (case 16) and read 6 (the select rising 313 ps before op falls), and read 7 still holds the up of read 6. The new cell passes all ten reads at the three corners with xlu at 1.14 V or more.

Attempts on the way:

- The en device at the foot of each stack, as first planned, with the internal nodes tied to vss. A late op of the unselected slicer then joined three discharged nodes to xlu and pulled it to 0.72 V at typical. With en at the top the flag node stays isolated while en is low.
- The enable latch closed by the slicer clock, with a clock port on the pd. In a first version of ``benches/pd_select.sp`` with every bit at 20 mV, at the slow corner, the other phase's q settled only 61 ps before clk_s, less than the latch's setup, and every pd counted the slicer that was not selected on every bit. The latch is now closed by the decision itself, as the mux's select latch is, and the pd keeps its port list.
- The open pull-down reordered with clk_lateb above a shared node. The node had to be discharged with open, and a decision 42 ps before clk_late at the slow corner was recorded as late. op and on now each have their own stack with clk_lateb below, as in the first cell.
- With 0.5 µm pull-ups on the flag nodes a flag took 0.93 ns to clear at the slow corner. The pull-ups are 0.25 µm long now, which clears in 0.6 ns and still loses to the four-high late stack.

The lane's operating point at slow and cold has not been run again with the new cell.

The figures are made by ``make pd-flags`` (schematic).

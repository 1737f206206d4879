dfemux select race
==================

The other phase's decision, which is the select of this phase's mux, moves at the other phase's sampling edge plus its clock, slicer, mux and latch delays. This phase's slicer outputs fall only after its own clock falls plus the slicer's reset delay. With the clkmux delay common to both phases the two edges are separated by the other slicer's fastest decision plus the mux and latch delays, less this slicer's reset delay, and that margin depends on the slicer's reset delay. In an early run of the phase testbench the select moved inside that window, the mux passed the other slicer's still-high output, and the latch was reset in the same bit.

The mux now holds its select in a small latch (MN18, MP18, MN19, MP19 with the keeper MP20, MN20, MP21, MN21) that is open only while all four inputs rest low (rest = nor of the inputs). The select therefore changes only between the last output falling and the next output rising. ``benches/dfe_phase_hold.sp`` moves the select 450 ps before the sampling edge. At the slow corner the lane's slicer holds its outputs high for about 230 ps after clk_s falls, so the select moves while they are still high, and seli keeps its value until rest rises about 300 ps later. q is held.

The figures come from the schematic with ``python3 -m enatrim.spice benches/dfe_phase_hold.sp --corner slow --rundir build/runs/dfe_phase_hold_slow``. The early run on the mux without the select latch was not kept.

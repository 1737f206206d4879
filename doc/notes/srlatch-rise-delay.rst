srlatch rise delay
==================

The first srlatch was a plain NOR latch with q and qb taken from the cross-coupled gates. With the lane's load on q (30 fF of wire between the phases, the other phase's mux select and a deserialiser flop) the rising output came through the two series pull-ups of a NOR gate and took 325 ps at the slow corner. Buffering the core with output inverters made it worse (230 ps at typical), because the rising edge then crossed three gates.

The latch is still a NOR latch, but its series pull-ups only hold the state. The set and reset edges are driven by a strong pull-down on the output that falls (MN1, MN3) and a strong pull-up on the output that rises (MP5, MP6, gated by the inverted input). The latch now switches in 118 ps (first output) and 151 ps (second output) at the slow corner.

The figures come from the schematic with ``python3 -m enatrim.spice benches/dfemux_select.sp --corner slow --rundir build/runs/dfemux_select_slow`` (and ``--corner typical`` for the buffered latch). The runs of the earlier latches were not kept.

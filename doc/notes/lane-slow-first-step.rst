Lane at slow: operating point with the search current
=====================================================

After the clock deck's repair, ``signoff sim signoff/lane.toml lane_long --corner slow`` trained the codes (boost 1, h1 0, clock delay 279 ps), but the lane transient stopped at its first time step: "Timestep too small; initial timepoint: trouble with diodevdd_mod-instance d.xlane.xesdp.xd1.diodevdd_2kv". Dynamic gmin stepping, true gmin stepping and source stepping had all failed before it. No vector was written and the bench failed. Before the core was drawn, the same bench passed at slow.

Cause
-----

The lane session applies the threshold search's first level (here -476 µA between the CTLE outputs) from time zero, so the transient's operating point must be found with that current in place. At slow, with the drawn core, the operating point does not converge that way. The same deck converges through dynamic gmin stepping without the current, with the extracted core or with the schematic core, and with or without the ESD cells on the clock pads.

Fix
---

The search current now starts at zero and steps to its first level one clock edge (83 ps) later (``search_drive`` in ``benches/lane.py``), long before the first search edge at about 5 ns. The lane deck from the failed run, with its current set this way, converges and runs its first 200 ps at slow. Those checks used copies of the lane deck that are not in the repository. With the fix, ``signoff sim signoff/lane.toml lane_long --corner slow`` ran to the end with 0 errors in 127 bits and a 375.8 mV eye, and lane_short with 0 errors and a 528 mV eye. These runs have not yet been through CI.

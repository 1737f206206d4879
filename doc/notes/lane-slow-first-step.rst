Lane at slow: operating point with the search current
=====================================================

After the clock deck's repair, ``signoff sim signoff/lane.toml lane_long --corner slow`` trained the codes (boost 1, h1 0, clock delay 279 ps), but the lane transient stopped at its first time step: "Timestep too small; initial timepoint: trouble with diodevdd_mod-instance d.xlane.xesdp.xd1.diodevdd_2kv". Dynamic gmin stepping, true gmin stepping and source stepping had all failed before it. No vector was written and the bench failed. Before the core was drawn, the same bench passed at slow.

Cause
-----

The lane session applies the threshold search's first level (here -476 µA between the CTLE outputs) from time zero, so the transient's operating point must be found with that current in place. At slow, with the drawn core, the operating point does not converge that way. The same deck converges through dynamic gmin stepping without the current, with the extracted core or with the schematic core, and with or without the ESD cells on the clock pads.

Fix
---

The search current now starts at zero and steps to its first level one clock edge (83 ps) later (``search_drive`` in ``benches/lane.py``), long before the first search edge at about 5 ns. The lane deck from the failed run, with its current set this way, converges and runs its first 200 ps at slow. Those checks used copies of the lane deck that are not in the repository. With the fix, ``signoff sim signoff/lane.toml lane_long --corner slow`` ran to the end with 0 errors in 127 bits and a 375.8 mV eye, and lane_short with 0 errors and a 528 mV eye. These runs have not yet been through CI.

Trained codes at slow
---------------------

In the CI run of the trained lane (``.ci/run`` on a clean clone, stopped once this bench had failed) the short-channel lane at slow trained to boost 2, h1 -17 and trims 1, and its transient stopped again at the initial time point with the same message. Dynamic gmin stepping, true gmin stepping, source stepping and ngspice's transient operating point had all failed. The long-channel lane at slow (boost 2, h1 -1, trims 0) converged through dynamic gmin stepping.

The lane deck of that run was solved for its operating point alone in copies outside the repository. With the trims at 0 it converged through dynamic gmin stepping, and with h1 at 0 it converged at once. With ``.option rshunt=1e12`` it still failed, so no node lacks a DC path here. The trained codes only move the starting point out of the stepping's reach.

Fix: the lane bench first solves the operating point of the same deck at the reset codes (h1 and every trim at 0, the trained boost and clock), saves its node voltages with ``wrnodev`` and gives them to the lane deck as ``.nodeset`` guesses (``operating_point`` and ``guided`` in ``benches/lane.py``). A guess does not change the solution that the operating point finds. The failing deck then converged at once, in 7 CPU seconds, with the same pad and slicer input voltages as the deck at trims 0 (0.766 V and 0.925 V). The guide's operating point costs about 12 CPU seconds at slow.

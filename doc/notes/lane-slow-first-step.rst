Lane at slow: first time step
=============================

After the clock deck's repair, ``signoff sim signoff/lane.toml lane_long --corner slow`` trained the codes (boost 1, h1 0, clock delay 279 ps), but the lane transient stopped at its first time step: "Timestep too small; initial timepoint: trouble with diodevdd_mod-instance d.xlane.xesdp.xd1.diodevdd_2kv". No vector was written and the bench failed. Before the core was drawn, the same bench passed at slow.

The deck's operating point alone converges through dynamic gmin stepping, with the extracted core, with 1 TΩ shunts on every node, and with the schematic core in its place. So no node lacks a DC path, and the extracted core alone is not the cause. Several parts changed together since the last passing run: the bias block's new input, the clock buffer's new first stage, the ESD cells on the clock pads, and the drawn core. None of them has yet been taken out one at a time. The operating-point runs used copies of the lane deck that are not in the repository.

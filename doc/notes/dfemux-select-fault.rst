dfemux select fault
===================

The fault ``tests/faults/dfemux_select.patch`` exchanges sel and selb on the mux instance in ``spice/dfe_phase.sp``, so each case of the resolve testbench reads the slicer that is not selected. It was meant to fail the resolve row, and at typical it does not.

At the link model's h1 code for the long channel at typical (-3) the phase testbench finds the p threshold at -9.52 mV and the m threshold at +9.03 mV, 18.55 mV apart. A 20 mV overdrive about one threshold therefore lies 1.45 mV beyond the other on the same side, and the slicer that the mux passes takes the expected decision, only later. The two cases that read the far slicer take 518.2 and 525.5 ps, the two that read the near one 385.9 and 383.1 ps, and ``delay_ps`` is 525.5 ps against 410.2 ps on the clean tree. Both meet the 700 ps limit.

The fault turns the decision only when the thresholds lie more than 20 mV apart. The other output then rises, and the bench counts such a case as not resolved within its 1 ns window instead of stopping with an error, so the row fails rather than the command. At h1 code -4 (thresholds at -12.94 and +12.45 mV) the two far cases are not resolved and the bench prints ``delay_ps = 1000.0``. Code -4 is not the model's code at typical, so this run shows the bench's handling and is not the sign-off case.

All runs are ``python3 benches/resolve.py --corner typical --h1-code CODE`` from the schematic, with the fault applied to a copy of the tree for the second and fourth:

==========  =============  ===========
h1 code     Tree           delay_ps
==========  =============  ===========
-3          clean          410.2
-3          fault applied  525.5
-4          clean          410.4
-4          fault applied  1000.0
==========  =============  ===========

The slow and fast corners were not run with the fault.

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

Both channels' h1 codes
-----------------------

The DFE phase must pass the right slicer wherever its thresholds lie apart, and the short channel's first postcursor after the CTLE is large (h1 -134 mV at typical on the model). The resolve bench now runs the phase at the model's h1 code of each channel and prints the worst of both. At the slow corner the model gives code 0 for the long channel and -19 for the short one (p and m thresholds at -84.7 and +84.2 mV). Run as ``python3 benches/resolve.py --corner slow --rundir FOLDER`` on the schematic, on the clean tree and on a copy with the fault applied:

==========  ==============  =============================  ===========
Tree        h1 code         cases (ps)                     delay_ps
==========  ==============  =============================  ===========
clean       0 (long)        572.7 to 576.3                 580.4
clean       -19 (short)     575.7 to 580.4
fault       0 (long)        572.0 to 579.1                 1000.0
fault       -19 (short)     468.5, 471.8, two unresolved
==========  ==============  =============================  ===========

With the fault, the two cases whose input lies 20 mV inside the selected slicer's threshold read the other slicer, 84 mV away on the far side, and the wrong output rises, so the row fails. The fault is therefore entered in the sign-off configuration against the resolve row. Typical and fast were not run by hand with the fault.

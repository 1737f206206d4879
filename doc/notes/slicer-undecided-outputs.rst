slicer undecided outputs
========================

The first output buffers were plain inverters (2 µm PMOS, 1 µm NMOS) that switch near 0.6 V. Near the threshold the StrongARM latch holds both latch nodes at its metastable level, about 0.54 V at typical, for a few hundred picoseconds. Both op and on then rose past 0.6 V together, reaching 0.61 V to 0.82 V before one of them fell back, and the threshold testbench counted 60 such decisions out of 156. A pd would take each of these as a fired flag.

The buffers are now skewed (0.6 µm PMOS, 2 µm NMOS) and switch near 0.4 V, below the metastable level, so an undecided latch leaves both outputs low. After the change no decision in the threshold testbench at any corner had both outputs above 0.6 V. The 20 mV decision time at the slow corner is 382 ps with the skewed buffers.

The count of 60 (plain buffers) and the results after the change come from the schematic with ``python3 -m enatrim.spice benches/slicer_threshold.sp --corner typical --rundir build/runs/slicer_threshold_typical``, and the same at the other corners. The metastable levels were read in an exploratory deck at the threshold, which is not in the repository.

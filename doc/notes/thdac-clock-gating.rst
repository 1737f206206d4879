thdac clock gating
==================

This note covers thdac and trimdac, which share one cell.

nbias kick
----------

The first DAC gated each bit's mirror with a clocked switch at the mirror's source, and the next ones with a clocked switch at its drain. In both the mirror changed state at every clock edge, and its gate charge moved nbias. With the source switched, nbias swung between 0.23 V and 0.61 V. With the drain switched it still swung between 0.32 V and 0.50 V (5 µA reference, no decoupling, full codes, typical), and the DAC output current at the clock edge peaked at 185 µA against 116 µA nominal. With 2 pF on nbias the drain-switched cell held nbias between 0.420 V and 0.432 V. The clock switches now sit at the DAC outputs, away from the mirrors, and each DAC carries 1 pF of cap_cmim on nbias. The nbias ripple of this final cell has not been measured on its own.

These figures come from exploratory decks of the earlier DAC cells (drain switched, drain switched with a steering cell, the same with 2 pF), simulated from their schematics. The decks are not in the repository, so the figures cannot be rerun from it.

Floating sums
-------------

With the clock switches at the outputs, the falling clock edge pushed sump and sumn below vss through the switches' overlap. The selected side recovered through its mirror, and the unselected side stayed near -0.16 V. The two sides then began the next decision unequal, and the first decision after start differed from the ones after it. At trim code 1 the threshold lay between -20 mV and -5 mV on the first decision and between +10 mV and +20 mV on the second. Two resets driven by a local clkb now hold both sums at vss while clk is low, and the first and second decisions agree.

The waveforms before the resets come from an exploratory deck that is not in the repository. The decisions after the change can be rerun with ``python3 -m enatrim.spice benches/slicer_threshold.sp --corner typical --rundir build/runs/slicer_threshold_typical`` (schematic).

Open: charge taken at the clock edge
------------------------------------

When clk rises, each enabled bit's mirror drain is charged from 0 V to its operating point out of the integrating node. At typical the integrating nodes fall from 1.2 V to 0.5 V in about 25 ps, so that charge outweighs the charge the DAC current removes in the same time. It is set by the mirror's drain capacitance, which is about the same for a single unit and for a series stack, so the small bits count for far more than their current. With the reference current removed, trim code 1 still moved the threshold by -5.3 mV of its -12.0 mV, and code 4 by -9.6 mV of -17.3 mV. This gives the first trim step of about 12 mV and the bend of the threshold transfer in the first-cut results. Adding 60 fF to each integrating node slowed integration but did not make the steps binary. The cell needs mirror drains that stay near their operating voltage while the DAC is off, or an integration slow enough for the current to dominate.

The runs with 60 fF added and without reference current were exploratory decks on the schematic that are not in the repository.

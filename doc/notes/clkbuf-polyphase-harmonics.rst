clkbuf polyphase harmonics
==========================

The first clock receiver had a single pole per side (about 480 Ω rppd into 150 fF) ahead of the RC-CR stage. clk_q then rose 59 to 63 degrees after clk_i at typical instead of 90. The RC-CR stage keeps its two branches exactly 90 degrees apart only for a sine. With one pole near 1 GHz the third harmonic of the square clock is still about a fifth of the fundamental, and the CR branch passes it with more gain and less lag than the fundamental, so the CR crossing moves early.

The receiver now has two RC poles per side (800 Ω with 400 fF, then 1 kΩ with 100 fF) and 500 fF of AC coupling before the stage. A linear estimate of the network with the ±20 % RC spread of the kit gave 83 to 93 degrees before the limiters, and the transistor bench gives 87 to 95 degrees over the three corners at the outputs of the limiters (see the clkbuf first cut).

The transistor figures come from the schematic with ``python3 -m enatrim.spice benches/clkbuf_phase.sp --corner typical --rundir build/runs/clkbuf_phase_typical``, and the same with ``slow`` and ``fast``. The first receiver was simulated on a prototype netlist, and the linear estimate was a separate calculation. Neither is in the repository.

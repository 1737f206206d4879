clkbuf duty cycle and skew
==========================

With a 1 µm NMOS in the second limiter stage (2.5 µm PMOS), clk_i had a duty cycle of 51.0 % and clk_ib fell 15 ps after clk_i rose at typical, 21 ps at the slow corner. Crossing times along the chain showed that this stage stretched the high phase of its output by about 11 ps, so the falling output edge of the whole chain lagged the rising one. The NMOS of the second stage is now 1.3 µm in all four limiter chains. Duty cycle and skew are within 0.1 % and 3 ps at the three corners.

The figures come from the schematic with ``python3 -m enatrim.spice benches/clkbuf_phase.sp --corner typical --rundir build/runs/clkbuf_phase_typical``, and the same with ``slow`` and ``fast``. The run before the change was made on the earlier limiter and not kept.

Clock pad ESD
=============

The data pads carried the kit's ESD diodes (rx_esd), but the clock pads ``ckp`` and ``ckn`` carried none, so the clock pair reached clkbuf from its 50 Ω source with no pad protection and no diode capacitance. Each clock pad now carries an rx_esd cell (about 50 fF at 0.8 V) in rx_lane and in every testbench that feeds clkbuf from a pad: ``benches/clkbuf_phase.sp``, the lane's input deck (``benches/lane.py``), the clock front of the phase bench (``benches/phase.py``), the preamble residue bench and the link model's clock deck (``enatrim/link.py``). No bench capacitor is placed beside them.

The diodes delay the edge at the pad by about 2.4 ps and change its 10-90 % rise time by less than 0.2 ps. Behind the 800 Ω input resistors of clkbuf, the rise and fall times of ``clk_i`` change by at most 0.44 ps, its duty cycle by less than 0.01 % and the skew by at most 0.03 ps.

The testbench's two clkmux loads still had the five control inputs of the clkmux before its fine late bits, so ngspice stopped on them. They now tie all eight controls (``cal`` and ``late0`` to ``late6``) low.

=======================  ==============  ==============  ==============
Figure                   typical         slow            fast
                         without / with  without / with  without / with
=======================  ==============  ==============  ==============
``ckp_rise_ps``          42.36 / 42.48   42.17 / 42.32   42.56 / 42.66
``ckp_after_source_ps``  1.04 / 3.49     0.86 / 3.44     1.24 / 3.55
``clk_i_after_ckp_ps``   593.8 / 594.0   848.6 / 848.7   412.9 / 413.0
``clk_i_rise_ps``        50.91 / 51.16   73.79 / 73.65   35.23 / 35.67
``clk_i_fall_ps``        50.80 / 50.90   75.27 / 75.42   36.36 / 36.31
``duty_pct``             50.17 / 50.17   50.24 / 50.24   50.09 / 50.09
``skew_ps``              2.02 / 2.04     2.10 / 2.11     1.08 / 1.11
``power_code0_uw``       929.1 / 929.1   843.9 / 843.9   1033.4 / 1033.2
=======================  ==============  ==============  ==============

The figures come from the schematic. The columns with the cells come from ``make clkbuf-phase``. Those without come from the same testbench with its two ``xesdck`` lines removed, a copy that is not in the repository. ``ckp_rise_ps`` is the 10-90 % rise at the pad, against the source's linear 50 ps edge. ``ckp_after_source_ps`` is the pad's mid-supply crossing after the source's.

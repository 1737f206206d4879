rx_term reset length
====================

The termination power-up testbench released pre after 209.7 µs, while the logic's reset step lasted 16384 word clocks (104.9 µs), so the 1 mV limit on the input common mode was met only at twice the real reset length. With pre released at the logic's own count the common mode was 1.3 to 1.9 mV off with a 0.6 V transmitter common mode, and 4.2 to 7.7 mV off with 0 V. The settling time constant of about 23 µs needs about 160 µs to bring 0.77 V of common-mode step within 1 mV at the slow corner.

The testbench now takes the count from ``RESET_WORDS`` in ``rtl/rx_logic.sv`` and runs three transmitter common modes (0 V, 0.6 V and vdd) in one deck. The default count was raised to 32768 word clocks (209.7 µs), which leaves at most 0.31 mV. The precharge path was kept as it is, because halving its 64 Ω Thevenin resistance would only shorten the time constant from 23 µs to 16 µs, against 50 Ω of transmitter and termination that it cannot remove, and would double the 3.4 to 4.9 mA that it draws.

The largest error over the three transmitter common modes against the reset count (0 V is the worst at every count):

============  ============  =========  =========  =========
Count         Reset step    typical    slow       fast
(word clks)   (µs)          (mV)       (mV)       (mV)
============  ============  =========  =========  =========
16384         104.9         5.89       7.70       4.24
24576         157.3         0.62       1.07       0.36
28672         183.5         0.22       0.50       0.11
32768         209.7         0.10       0.31       0.04
============  ============  =========  =========  =========

The 32768 row comes from the schematic with ``make term-powerup``. The other rows come from ``python3 -m enatrim.spice benches/term_powerup.sp --corner <corner> --param reset_words=<count> --rundir build/runs/term_powerup_<corner>`` with the same testbench.

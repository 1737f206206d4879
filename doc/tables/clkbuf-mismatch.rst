.. Written by benches/clkbuf_mismatch.py (make clkbuf-mismatch) from the schematic, 10 mismatch seeds at typical.

Samples
-------

====  ==================  ==============  ===============  ====================
Seed  Spacing error (ps)  clk_i duty (%)  clk_ib duty (%)  clk_i after ckp (ps)
====  ==================  ==============  ===============  ====================
1     -2.74               49.55           49.74            616.2
2     -4.13               50.03           50.27            623.7
3     10.10               50.60           49.36            618.1
4     -1.63               50.44           50.08            616.5
5     1.80                50.55           50.56            606.1
6     1.28                50.35           49.83            610.9
7     5.35                49.74           49.18            621.4
8     -2.54               50.27           50.76            616.8
9     1.18                50.26           50.13            616.4
10    3.55                50.42           49.88            611.8
====  ==================  ==============  ===============  ====================

Spread
------

==================  =====  =====  ==============  ==============  =========  ======
Figure              Mean   Sigma  Mean - 3 sigma  Mean + 3 sigma  Limit      Result
==================  =====  =====  ==============  ==============  =========  ======
spacing error (ps)  1.22   4.32   -11.75          14.19           -20 to 20  met
clk_i duty (%)      50.22  0.35   49.18           51.26           48 to 52   met
clk_ib duty (%)     49.98  0.49   48.51           51.45           48 to 52   met
==================  =====  =====  ==============  ==============  =========  ======

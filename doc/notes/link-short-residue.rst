Residue on the short channel
============================

The link model at typical (``make link-parameters``, model) finds no cph code with a
residue of at most 30 mV on the short channel. The best code leaves 143.6 mV at the
channel's best boost code (2) and 68.8 mV at boost code 0, while the long channel reaches
19.5 mV at cph 5.

Cause: after the short channel the preamble crosses zero at 6.1 mV/ps, and the cph line
steps by 29 to 47 ps at typical, so the clk_cal instants straddle the crossing by up to
about 20 ps. The two qsel tables are also 809 ps apart at code 0 and 844 ps at code 31
rather than 800 ps, so the preamble alignment that selects qsel 0 and the one that selects
qsel 1 see different residues, and the worse is reported.

No fix has been made in the model, because the cause is the clock buffer's cph step (the
open item on the calibration phase step in the pending list). The figure also carries the
error of the cph table, which the model builds from the single-bit codes (up to 35 ps).

The cph line has since been rebuilt with steps of 5.5 to 7.7 ps at typical (see the clkbuf
cph step note), and ``make link-parameters`` now gives 18.4 mV at cph 28 on the short channel
and 9.2 mV at cph 16 on the long one. The two qsel tables of the model lie 800 to 801 ps
apart.

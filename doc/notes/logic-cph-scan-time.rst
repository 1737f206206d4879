Logic cph scan over 64 codes
============================

Failure
-------

With cph widened to six bits, the logic bench case offset_beyond_range flagged all four slicers and stopped
every loop at trim 0 (``python3 benches/logic.py --case offset_beyond_range`` on a 64-code parameter set made by
hand from the typical set). A slicer far beyond the trim range makes the scan run at both qsel settings, and
each vote took 16 word clocks (the vote settle time of 4 and eight reads, with the hand-over between the
sequencer and the loops), so the two scans needed 4096 word clocks against the offset step's 4000.

Fix
---

The scan's votes skip the settle time (``SCAN_SETTLE`` in ``rtl/rx_logic.sv``). At trims of +63 and -63 every
slicer saturates on the preamble, so a stale read from the other end can cost at most one or two of the eight
reads, against a majority of five. A vote then takes 12 to 13 word clocks and one scan about 1600. On the same
parameter set settle_positive settled in 1712 word clocks (2210 before) and offset_beyond_range passed, with
3220 word clocks for the two scans and the search. The searches after the scan keep the register's settle time.

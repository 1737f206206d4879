cph high end in the logic bench
===============================

Failure
-------

The logic bench case crossing_high_end cannot be set up on the committed typical set. It looks for a sampling
phase at which the cph codes that pass (every slicer saturating both ways at trims of +63 and -63) end at code 31,
at the qsel that the preamble read picks, and reports that no phase from -800 to +800 ps around the model's own
does so (``make logic``). The case stays in and fails.

Cause
-----

The measured cph line is longer than the preamble read needs. clk_cal follows the clk_i edge by 225 to 1296 ps
at qsel 0 and by 1034 to 2140 ps at qsel 1 (link model document, Slicer and DACs at typical), against a
crossing period of 1600 ps. The read picks qsel 1 for a crossing 800 to 1600 ps after the even clock and qsel 0
for one 0 to 800 ps after it. Code 31 at qsel 0 (1296 ps) lies where the read picks qsel 1, and code 31 at
qsel 1 (540 ps into the next period) lies where it picks qsel 0, so the scan never needs code 31 at the qsel
that the read picks. A crossing 0 to 225 ps after the even clock reads qsel 0, finds no code there, and is found
on the second scan at qsel 1, near code 18.

The logic is not at fault, because every crossing has a passing code at one qsel or the other. The case was
written for a line that just covers its half period. Whether the case or the clock line changes is open. The
crossing_low_end case passes at qsel 0.

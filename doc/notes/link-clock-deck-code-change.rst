Link model clock deck: code change on a late edge
=================================================

With the drawn core, the link model's clock deck stopped at the slow corner in CI: "clk_late has no edge within a period of clk_s at late code 40". The lane, model and offset benches all stopped there.

Cause
-----

The deck changed the late and cph codes at each window boundary, about 190 ps after the window's last clk_s edge at slow. On the drawn core's clk_late wire (42 fF, against the earlier 8 fF estimate) the late edge at code 40 came about 300 ps after clk_s, so the code change cut it into a runt that peaked at 0.54 V. Codes 64 and 80 lost the same edge and were read from the next one, as 554 and 589 ps.

Fix
---

The codes now change half a period into a window (``CODE_CHANGE`` in ``enatrim/link.py``), at least 0.8 ns after the window's last clk_s edge. The deck alone at slow then gives late delays that rise with the code: 140, 297, 388, 441 and 566 ps at codes 0, 40, 64, 80 and 120. These figures come from the clock part of ``link.measure_parameters`` at slow, run by hand from a script that is not in the repository.

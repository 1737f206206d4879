Logic bench: tracked offset step on the regenerated typical set
===============================================================

Failure
-------

After the typical link parameters were taken again (``make link-parameters``, model), the logic bench case
offset_step_tracked fails (``make logic``): after the 20 mV step during PRBS7 the trims go from 9, -5, 4 and -10
to 16, 5, 13 and -2, and slicer 0 is left at 10.7 mV against the 10 mV limit (5.1, 7.4 and 10.3 mV for the
others). The other 18 cases pass, calibration_short among them.

Cause
-----

The set had last been taken before several block changes, so the new one differs in its late delays
(for example 267 against 238 ps after clk_s at late code 60), its clk_s path (851 against 813 ps after ckp),
its DAC transfers and its slicer decision times, as well as in the cph table. The case was run on the logic of
the previous commit with the new set and the previous cph table (``python3 benches/logic.py --case
offset_step_tracked --parameters`` on a set combined by hand): slicer 0 was left at 11.0 mV. With the previous
clocks entry as a whole (late table and clk_s path included) it passed at 5.9 mV. The residual therefore comes
from the late-flag tracking on the present late table and not from the cph change. It was not fixed here.

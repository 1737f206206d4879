Logic bench: tracked offset step on the regenerated typical set
===============================================================

Failure
-------

After the typical link parameters were first taken again with the six-bit cph (``make link-parameters``,
model), the logic bench case offset_step_tracked failed (``make logic``). After the 20 mV step during PRBS7 the
trims went from 9, -5, 4 and -10 to 16, 5, 13 and -2, and slicer 0 was left at 10.7 mV against the 10 mV limit.
The other 18 cases passed.

Cause
-----

The residual of a case is read on a copy of the model at clk_cal, at the qsel and cph that the logic reached,
so it depends on the model's cph table. That set measured qsel 1 only at codes 0 and 63, and code 63 in the
second window of the clock deck, while the receiver was still settling. The qsel 1 shift then changed by
6.2 ps over the codes at typical and by 10.3 ps at slow, and the logic used qsel 1 in every run. The case also
failed on the logic of the previous commit with the new set and the previous five-bit cph table (11.0 mV on
slicer 0), and passed with the previous clocks entry as a whole (5.9 mV).

Fix
---

The clock deck now measures qsel 1 at codes 0, 16, 32, 48 and 63, each right after the same code at qsel 0,
and holds code 63 for four windows first. The qsel 1 shift then changes by 1.9 ps at typical and 3.5 ps at slow,
and on the new typical set all 18 cases pass, offset_step_tracked with 6.1, 6.2, 6.1 and 5.1 mV.

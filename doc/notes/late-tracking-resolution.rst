Late-flag tracking on the link model
====================================

Failure
-------

The logic bench case offset_step_tracked adds 20 mV to every slicer's offset after training and expects every
trim to follow. On the committed typical set no trim moves in 6000 word clocks (``make logic``):

==========================  ==================================
Figure                      Value
==========================  ==================================
trained codes               boost 2, h1 code 0, long channel
trims before and after      2, -2, 1, -5 and 2, -2, 1, -5
offsets left after          18.7, 26.6, 12.4, 28.5 mV
bit errors                  0 in 47992 bits (model)
==========================  ==================================

The case stays in and fails. The eye is wide enough that the untracked step costs no bit, so the model bench's
step_errors row is not moved by this failure.

Cause
-----

Tracking votes on reads in which exactly one of the selected one and the selected zero was late. There are none.
In late_from_late, 506 qualified reads hold 256 reads late on both sides, 250 on neither and none one-sided, and
the late code alternates between 3 and 4. The figures of the typical set show why (link model document, Figures
at typical and Slicer and DACs at typical):

- At boost 2 the selected decisions have 191 to 315 mV of overdrive (h0 252.7 mV, h1 -10.4 mV, residual ISI
  51.5 mV), so the slicer decides them 182 to 194 ps after its clock.
- clk_late follows clk_s by 155 ps at late code 3 and by 200 ps at code 4. Every decision is late at code 3 and
  none at code 4.
- A 20 mV offset moves the ones' and zeros' decision times apart by about 4 ps.

The note Late clock against slicer decision time left this open, and the model now shows it. One late step
(45 ps here) is ten times the shift that the offset causes and four times the whole spread of the decisions.
The logic does the safe thing and holds the trims, because a read that carries no one-sided late flag never
votes.

Earlier runs
------------

Before the changes recorded in the note Logic bench on the link model, the bench ran with the search ranking that
chose boost 1 and h1 code 4 on the long channel, where the selected overdrives are smaller and spread wider. There
the late flags did resolve and the trims moved, but not to zero offset. With all eight decisions counted and the
bit-weight trim table, the trims went from 7, 0, 0, -8 to 16, -1, 16, -8 and left -38.2, 24.6, -45.1 and 42.6 mV,
and with the model changes alone from 2, -2, 1, -5 to 7, -2, 9, -5, leaving -0.9, 26.4, -16.5 and 28.6 mV. A
late-flag vote balances the overdrives of the selected ones and zeros, so it sets each slicer's threshold to the
middle of its own eye. Where the h1 code misplaces the unrolled thresholds, that middle is not zero offset, and the
vote moves the trim away from the code that calibration found. Both runs were ``make logic``, the first on the tree
as the logic was merged and the second with the model changes but before the search fix, so neither comes from the
current tree.

Open
----

Tracking needs a late step of a few ps held inside the decisions' spread, or another sensor, and a rule for
whether the tracking loop should centre each slicer in its eye or hold the calibrated offset. Both are changes to
the architecture's Offset reduction and to clkmux, and neither was attempted here.

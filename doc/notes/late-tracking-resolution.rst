Late-flag tracking on the link model
====================================

Failure
-------

The logic bench case offset_step_tracked adds 20 mV to every slicer's offset after training and expects every
trim to follow. On the typical set of the time no trim moved in 6000 word clocks (``make logic``):

==========================  ==================================
Figure                      Value
==========================  ==================================
trained codes               boost 2, h1 code 0, long channel
trims before and after      2, -2, 1, -5 and 2, -2, 1, -5
offsets left after          18.7, 26.6, 12.4, 28.5 mV
bit errors                  0 in 47992 bits (model)
==========================  ==================================

The eye was wide enough that the untracked step cost no bit, so the model bench's step_errors row was not
moved by this failure.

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

Second attempt
--------------

The late code now has three fine bits below the coarse ones (note clkmux fine late steps), so one step of
clk_late is about 2.6 ps at typical. The logic finds the decisions' spread with a step that starts at 16 codes
and halves at every turn. With that, most selected reads carry a one-sided late flag, and the run showed two
further causes that kept the trims still.

- The h1 code leaves each slicer's eye centre off zero. At the trained codes (boost 1, h1 code 0, trims 9, -5,
  4 and -10) a run of the model at fixed clk_late found the p slicers' one-sided reads about 4 late ones to 53
  late zeros at zero offset and the m slicers' about 50 to 10. After the 20 mV step the p slicers came near 25
  to 14, under the three-quarter rule, while the m slicers were fully one-sided. On one slicer's flags the vote
  moves it to the middle of its own eye, and slicer 1 went from -5 to 20 and left -13.5 mV.
- The history counts of slicer 3 were within the tolerance of 2 in only 2 % of the word clocks, so its windows
  closed at 64 reads with no vote.

The fixes are in the tracking path of the logic. Each vote counts the one-sided reads of both slicers of the
phase, whose leans from the h1 code cancel at the calibrated offsets, and steps on a balance of at least 4
that is more than one eighth of the reads counted. The history shares may differ by a quarter of the window's
qualified reads when that exceeds balance_tolerance. The traffic cases still leave every trim where it was.

.. list-table::
   :header-rows: 1

   * - Run
     - Trims before and after
     - Offsets left after (mV)
   * - fine late code only, interim parameter set
     - 9, -5, 4, -10 and 9, 20, 4, -10
     - 20.3, -13.5, 19.1, 19.1
   * - and the pair vote, interim set
     - 9, -5, 4, -10 and 19, 8, 19, -10
     - 8.3, 2.1, 0.4, 19.1
   * - and the history tolerance, interim set
     - 9, -5, 4, -10 and 19, 4, 16, -1
     - 8.3, 6.6, 4.8, 8.4
   * - committed typical set, ``make logic``
     - 9, -5, 4, -10 and 20, 5, 15, -1
     - 6.2, 5.4, 6.2, 8.4

The interim set was the committed typical set of the first attempt with its late table widened by hand to
seven bits (11 ps added at every code and 2.6 ps a fine step), kept in the run folder only. Its runs were the
single case under cocotb with the bench's own setup, from a script in the run folder. The committed set was
then taken again with ``make link-parameters`` (its command, with the run folder build/runs/track/model_typical
and one deck at a time). On it ``make logic`` (run as ``python3 benches/logic.py --rundir
build/runs/track/logic``) passes every case, 0 bit errors in 47992 bits during the step, and the model bench's
step run left 7.4, 5.3, 5.9 and 7.7 mV. The late code settled at 46 and 47 in the late cases (about 205 ps).

Open
----

Tracking follows an offset that both slicers of a phase gain together. A change of the difference between
their offsets after calibration is left as it is, and the late code is shared by the four slicers.

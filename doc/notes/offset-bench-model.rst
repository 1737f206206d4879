Offset bench on the model
=========================

The offset bench takes its trim codes from the logic's offset step on the link model, which knows the sample's trim transfer only at the codes the bench has measured. Three runs of ``python3 benches/offset.py --corner typical --seed 1`` (schematic, offsets 20.09 and 0.25 mV) were needed before the bench gave a figure it could stand behind.

Final code only
---------------

The first version measured only the code where each slicer ended. The state machine put the p slicer on code 7, which the measured transfer then placed at -17.2 mV after trim, and it kept code 7 on the second round. The fine search had run from code -4 to code 19 at the chosen cph, where the preamble residue is near 50 mV, and set the trim to the midpoint in code. Between codes 1, 8 and 16 the model's transfer was interpolated, and the real transfer steps by 11 mV at code 1 and by about 3 mV a code above it, so the midpoint in code lies well away from the midpoint in threshold. The two ends of the fine search decide the result as much as the final code does.

Fix: every round measures the lowest and the highest code of each slicer's fine search as well as its final code, read from the training trace.

Slope past the last code
------------------------

The second version continued the transfer past its outermost measured code with the slope of the last segment. The m slicer's transfer reverses at the carry from 15 to 16 (-60.5 and -56.4 mV), so code 63 came out at +136 mV. The cph scan at ±63 then failed for that slicer, and the state machine moved to cph 21 and qsel 0 with the m trim at 63. The run was stopped.

Fix: the transfer is continued with the mean slope from code 1 to the outermost code.

Clock deck at slow
------------------

The first run at the slow corner (seed 1) failed in the link model's clock deck with "clk_late has no edge within a period of clk_s at late code 15". At slow the last window's clk_s rose at 66.90 ns and its clk_late edge was due about 0.64 ns later, after the transient had stopped at 67.4 ns. The deck now runs one clock period past the last window. The model bench runs the same deck and gains the same period. It was not run at slow here.

Mismatch in the model's decks
-----------------------------

The model's decks first ran with the sample's header, mismatch included. At the fast corner (seed 1) the slicer deck's own copy then had an offset of -13.7 mV by its bisection, and at 0.1 and 1 mV below that threshold the wrong output fired, so the deck found no decision time at 1 mV and the bench failed ("the slicer did not decide above the smallest overdrive"). The bisection was not traced further. The sample enters the model through the offsets and transfers that the bench measures, so the model's decks now run without mismatch. The figures of typical seeds 1 and 2 and of slow seed 1 were taken before this change, with the mismatch header in the model's decks, and the model's offset was subtracted there as it is now.

Result
------

The third version reached codes 3 and 0 after two further rounds, and ``after_mv`` is 3.32 mV (Enatrim DFE phase, Resolve and offset results). The search ends are measured now, but the codes inside the search are still interpolated, so a carry between them can still move a vote on the model that the circuit would not move. The midpoint in code remains a property of the logic, and its error grows with the residue at the chosen cph and with the trim DAC's departure from a straight line. At typical, seed 2, the p slicer's offset was -2.23 mV at code 0. Its fine search ran from -9 to 8, and the midpoint rounded down sent it to code -1, which is 7.94 mV after trim because the first step is 10.2 mV. The row is met there, but the stretch limit of 5 mV is not. At slow, seed 1, the same happened to the m slicer (0.25 mV at code 0, search from -14 to 13, code -1 at 11.87 mV), and the row is missed with ``after_mv = 11.87``. The cause lies in the logic's rounding and the trim DAC's first step (the trim DAC's first step note), and neither was changed here. A midpoint rounded toward code 0 would have left that slicer at 0.25 mV, and a first step near the mean step would have cost it only that step.

Steered trim DAC
----------------

After the steered trim DAC was merged, the bench as it stood (one session for the offsets and the trim transfer, one session per measured code and round) was run again with ``ENATRIM_LINK_WORKERS=1`` (``python3 benches/offset.py --corner CORNER --seed SEED --rundir FOLDER``, schematic).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - slow, seed 1
     - typical, seed 2
     - fast, seed 1
   * - p and m offsets at trim 0 (mV)
     - 19.60, -0.25
     - -2.73, -13.15
     - 18.60, 0.25
   * - trim codes p and m
     - 9, -1
     - -2, -13
     - none, the bench failed
   * - p and m offsets at those codes (mV)
     - -0.14, 3.88
     - 0.31, 0.12
     -
   * - ``after_mv``
     - 3.88
     - 0.31
     -
   * - cph, qsel and flags on the model, rounds
     - 12, 1, none, 2
     - 22, 1, none, 2
     -
   * - CPU time of the command (s)
     - 866
     - 913
     - failed after 497 s of analysis in its first session
   * - of which the model's decks (s)
     - 265
     - 242
     - 281

Both samples that missed or came close before are now well inside the row. The first step of the DAC is no longer larger than the rest, so the midpoint rounded down costs at most one step of about 2.2 mV (slow) or 1.1 mV (typical), and the note's earlier cause of the slow miss is gone.

At fast the first session ran out of its 120 periods. The DAC steps about 1 mV a code there, so the walk out to ±30 mV of threshold measured codes up to 48 and down to -32, and the bracket predicted from a first step of 12 mV missed at code 1. The CPU time of the phase sessions was not recorded apart. The remainder after the model's decks (601 s at slow, 671 s at typical) holds the first session (526 s and 875 s of analysis time, which ngspice counts in wall time on a loaded machine), the sessions of the codes reached (155 s and 81 s of analysis), three logic runs of about 11 s each and two small set-up decks.

One session
-----------

The bench now runs every search of a sample in one ngspice session (``spice.Session``), whose transient stays paused while the logic runs on the model, and writes the trail of each task list to its own file. The following changes cut the CPU time:

* The trim transfer is measured only from code 0 toward the code that cancels the offset, starting at code 8 and jumping by whole grid steps to the first grid code past the zero crossing. Codes 1 and -1 are no longer measured, because the steered DAC has no step off zero.
* Brackets come from the step measured so far: ±8 mV at the first code about a nominal 1.5 mV a code, ±6 mV past the measured codes and ±3 mV between them.
* The codes of one round are measured in one task list, and the p and m codes whose brackets overlap most share a task.
* The offsets are searched from ±32 mV instead of ±127 mV, the grid codes to 1 mV instead of 0.8 mV and the search ends to 1.5 mV. A search end is not measured where measured codes at most 4 apart bracket it.
* The deck selected the KLU solver for a while. At slow, seed 1, with ``--trim 9,-1``, every decision of the first task list was the same as with the default solver, and it took 113 CPU seconds against 147 s for the same task list with the default solver. The CPU time of the same work varies by about 10 % on this machine, which other runs share. KLU was taken out again after the lane deck's operating point failed under it (the note lane CPU time), because a failed operating point voids a whole sample.

A maximum step of 40 ps was tried and dropped. With ``--trim 9,0`` at slow, seed 1, it moved both offsets by 0.50 mV and the thresholds at codes 8 and 9 by 2.2 to 3.4 mV, for 17 % less CPU time. The step stays at 20 ps.

The same code measured in different sessions differs by up to about 0.8 mV, resolution included, because a threshold depends on the codes and decisions before it (at slow the slicer outputs are not fully reset 300 ps after clk_s falls, Enatrim DFE phase, Results). The m slicer of slow seed 1 at code -1 gave 4.12 mV (the bench before these changes, to 0.8 mV), 3.58, 3.67 and 3.30 mV (three sessions of this work, to 0.5 mV), and the p slicer at code 9 gave -19.73, -20.11, -19.55 and -19.85 mV.

With these changes the slow sample costs 229 s and 242 s beside the model's decks in two runs (``python3 benches/offset.py --corner slow --seed 1``, the first reading the model's decks of the run above), against about 600 s before. Its offsets at trim 0 are 19.38 and -0.25 mV (19.60 and -0.25 mV before), because the search now starts from ±32 mV. At the codes both versions measured, the offsets agree within 0.5 mV: p at code 9 gave 0.20 mV against -0.14 mV, and m at code -1 gave 3.67 mV against 3.88 mV. The state machine now picks code 0 for the m slicer instead of -1, so ``after_mv`` is 0.25 mV against 3.88 mV. The m slicer's search ends moved from -5 and 4 to -4 and 5, because code 4 measured -8.67 mV to 1.5 mV instead of -9.04 mV to 0.8 mV, and the midpoint of the fine search moves by a whole code with them. A run with the search ends to 1 mV (254 s) kept codes 9 and -1 and gave 3.42 mV. Figures of every sample are in Enatrim DFE phase, Resolve and offset results.

Maximum step
------------

The 20 ps maximum step was chosen on the trim DAC before the steered one, where it moved thresholds by less than 0.5 mV against 10 ps. With the steered DAC, ``--trim 9,0`` at slow, seed 1, with a 10 ps step gave offsets of 18.63 and 0.25 mV (19.38 and -0.25 mV at 20 ps) and shifts of -15.50 mV at code 8, -17.30 mV at code 9 and -31.38 mV at code 16 (-17.50, -19.17 and -34.63 mV at 20 ps), for 1.8 times the CPU time of the first task list. The p slicer at code 9 is 1.33 mV after trim at 10 ps and 0.20 mV at 20 ps. The bench keeps 20 ps, because the difference is small against the 10 mV row and a 10 ps step would take the slow sample to about 400 CPU seconds beside the model's decks. A 5 ps step was not run, so the 10 ps figures are not known to be settled either.

Rounds at fast
--------------

The first run of the sign-off command at fast (``signoff sim`` with two samples on a configuration holding the offset bench) failed on sample 2 with "the state machine still moved to new codes after 3 rounds". The trim DAC steps about 1 mV a code at fast, so the model's two-sided votes span some 60 codes and the search ends lay near -36 and +41. Each round measured new codes near those ends, which moved the interpolated transfer there, and the final codes moved with them: 17 and -12, then 11 and -10, 10 and -8 and finally 10 and -9, where -10 and -8 were both measured. The search ends decide the midpoint, so the last step of one code is within what the measurements themselves repeat to.

Fix: after the third round, a final code that measured codes at most 2 apart bracket is measured without a further run of the state machine, and the bench still fails where the final code lies farther from measured ones. Run again with that sample's header, netlist and model's decks, the bench measured code -9 in a last task list and gave ``before_mv = 11.62`` and ``after_mv = 2.16`` (p slicer at code 10), at 427 CPU seconds beside the model's decks.

Two fast samples in the sign-off run
------------------------------------

The first sign-off run with the offset bench in its configuration (``.ci/run``) measured 28 of the 30 samples, with ``after_mv`` from 0.41 to 3.01 mV, and failed two samples at fast. Sample 7 failed with "the state machine still moved to new codes after 3 rounds (slicer p at code 11)": its final code lay more than two codes from any measured one, which the bench then refused. Sample 2 failed with an IndexError, because its final codes had been measured already while its search ends had not, so the last round was left with an empty task list and the bench asked the session to run it.

Fix: after the last round the final code is measured wherever it lies, because it is the code that the logic reached on the model, and an empty last task list ends the rounds.

Both samples were run again by hand with the fix, from the sign-off run's own header and netlist of each sample (``SIGNOFF_HEADER``, ``SIGNOFF_NETLIST``, ``SIGNOFF_CORNER=fast`` and ``SIGNOFF_SEED`` set, then ``python3 benches/offset.py``): sample 2 gives ``before_mv = 10.25`` and ``after_mv = 1.88``, sample 7 ``before_mv = 10.62`` and ``after_mv = 1.10``, each after all three rounds and a last task list (529 and 640 CPU seconds with the model's decks at fast).

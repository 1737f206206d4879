Late-flag ranking of the h1 search
==================================

Failure
-------

With the ranking by the width of the error-free range, the logic trained the long channel to boost 1 and h1
code 0 and the short channel to boost 0 and h1 code 0 (``make logic`` on the committed typical set). On the
model these codes give 213.3 mV against 441.6 mV at the long channel's best codes (51.7 % lost) and 508.7 mV
against 767.9 mV on the short channel (33.8 % lost), figures of ``link.training_loss`` on the same set. The
unrolled DFE was never used.

Cause
-----

The threshold DAC spans about ±100 to ±170 mV, depending on the corner, and the eye of every boost code
except the weakest is wider than that, so every h1 code is error-free and every range fills the DAC. Errors
alone cannot tell such codes apart. The ranking fell through to its last tie rule and took the lowest boost,
and the middle of a range clipped at both ends is code 0.

Fix
---

The search now holds track high with the trims frozen and counts the late flags of the selected slicers
beside the errors. Fewer late decisions at a fixed late code is a wider eye, and h1 is placed where the late
ones and late zeros of the p and m slicers balance. The rx_logic document (Search) gives the rule. Three
attempts came before it.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Attempt
     - Result
   * - one fixed late code for every channel
     - the long channel trains right at late codes 43 to 47 (1.4 % lost or less), the short channel loses
       13.5 % or more at every code. No fixed code serves both, because the long channel's selected decisions
       lie at about 240 to 300 mV of overdrive and the short channel's at about 380 to 700 mV. The model's
       decision times then ended at 300 mV and stayed flat above it, so the short channel showed no late
       flag at its best codes.
   * - late code bisected in the lane to three quarters of the fired reads late, ties to the fewest late
       flags summed over the boost code
     - the known pulses of the logic bench right, but at slow (decision times to 1000 mV) boost 3 beat
       boost 1 on the short channel (7.4 % lost) and the long channel lost 5.9 %. A late code in the bulk of
       the decisions and the sum over all codes favour the largest main cursor, not the smallest worst
       case.
   * - the same with one half of the fired reads
     - 8.9 % lost on the short channel and 8.5 % on the long one at slow
   * - one quarter, ties to the run with more codes free of late flags (kept)
     - 0.0 % and 3.4 % at slow, 6.0 % and 1.4 % at typical, 5.2 % and 0.9 % at fast (short, long)

A late code that ends just inside the smallest overdrives counts the worst decisions, which set the
peak-distortion eye. Where several boost codes show no late decision at some h1 code, the number of codes
without one measures how far the worst decisions lie beyond the late code, so it ranks by the same worst case.

The attempts were simulated on ``LaneModel`` with a Python copy of the search rule, a script that is not in
the repository, on the committed typical set and on the slow and fast sets of ``make model``. The figures in
the last row of the table are that script's and lie at the boost code's own sampling phase, as
``train_loss_pct`` does. The logic's own figures are those of ``make model`` at each corner, given below.

Decision times above 300 mV
---------------------------

The short channel's late flags need decision times above 300 mV, which the slicer deck did not measure. A
run of the same deck by hand gave 160, 154, 150 and 148 ps at 300, 500, 700 and 1000 mV at typical, 220,
210 and 200 ps at 300, 500 and 1000 mV at slow, and 122, 116 and 112 ps at fast. The time still falls by a
third of its slope between 100 and 300 mV, so the model's flat continuation hid it. The deck now measures
500 and 1000 mV as well.

Results
-------

Trained codes and eyes on the model with the real logic (``make model CORNER=name``), each eye against the
model's best over every boost and h1 code:

.. list-table::
   :header-rows: 1
   :widths: 14 36 36 14

   * - Corner
     - Short channel
     - Long channel
     - train_loss_pct
   * - typical
     - boost 3, h1 -27: 736.4 against 775.7 mV (boost 2, -31), 5.1 %
     - boost 3, h1 -4: 435.2 against 442.2 mV (boost 3, -3), 1.6 %
     - 5.1
   * - slow
     - boost 1, h1 -19: 758.7 against 758.7 mV, 0.0 %
     - boost 3, h1 2: 403.0 against 428.5 mV (boost 2, 0), 5.9 %
     - 5.9
   * - fast
     - boost 3, h1 -26: 649.0 against 670.6 mV (boost 3, -31), 3.2 %
     - boost 3, h1 -9: 304.5 against 325.2 mV (boost 3, -3), 6.4 %
     - 6.4

On the short channel at typical and fast the first postcursor lies beyond the DAC, and the run of codes free
of late flags at the trained boost code reaches the DAC's end. The placement then takes the middle of that run
rather than the end, which costs 3 to 5 %. At fast the offset step flags every slicer (its calibration
residue is the clock's, 67.4 mV on the long channel), so the bench's offsets of 12, -8, 5 and -15 mV stay
in the lane through the search. The long channel's code there lies 6 codes from the model's best, which was
not traced further.

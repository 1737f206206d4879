Link model cost
===============

The block simulations of the link model were aimed at 3 CPU minutes a corner, because CI
runs them in the model bench and in both lane benches at every corner. A complete run at
typical (``make link-parameters``) takes 600 CPU seconds, so the aim is missed by a factor
of about 3.3.

=============================================  ==============================
Deck                                           ngspice analysis (s, shared machine)
=============================================  ==============================
clock delays, nine code windows after 24 ns    307
DAC transfers, two decks of 14 slicer copies   285 and 184
front end, long channel, four boost codes      29 to 41 each
front end, short channel, four boost codes     5 to 9 each
slicer offset and decision time                35
=============================================  ==============================

Steps taken, each checked against the deck before it at typical:

* The front end first ran 200 PRBS7 bits with four real slicers in precharge as the CTLE
  load and a 10 ps maximum step (112 s on the long channel). The slicers were replaced by
  their input pairs, the maximum step raised to 20 ps and the fit cut to 100 bits, which
  moved the long channel's cursors by at most 1 mV (44 s).
* Four CTLEs on one channel were tried and dropped: one CTLE input is about 300 fF at
  625 MHz, more than the whole pad budget, so the other three would have loaded the pads.
* The slicer decks first set their inputs with alterparam and reset, and judged the second
  evaluation. They now alter the sources in place and judge the first evaluation from the
  precharged operating point (about 0.6 s instead of 1.5 s a copy and step).
* A coarser time step was tried on both. The slicer copies at a 25 ps step moved the DAC
  transfer by up to 11 mV (a 5 ps step moved it by at most 2 mV against the 10 ps in use)
  for 12 % less time, and the clock deck at 5 ps and 20 ps moved clk_cal by 6 to 7 ps,
  about 40 mV of residue on the short channel. Both keep their steps.
* The clock sweep first held all 32 cph codes at both qsel values (the preamble residue
  bench's sweep, 4 to 5 CPU minutes). It now holds the single-bit codes and code 31 at
  qsel 0 and codes 0 and 31 at qsel 1, and the model fits bit weights. The fit misses the
  measured codes by up to 35 ps (cph) and 49 ps (late), which at 6 mV/ps on the short
  channel is large against the 30 mV residue. The first windows after 16 ns of settling
  were still drifting by some 60 ps, so the settling time was raised to 24 ns and code 0
  moved to the end.

* The clock deck was tried with both clock sources resting at mid supply until the first
  edge and 8 ns of settling instead of 24 ns (a pwl source with the same 50 ps edges). It
  took 268 s of analysis against 322 s for the deck in use, run side by side at typical.
  The last windows (cph 0 and both qsel 1 windows) and every late code agreed within 0.2 ps,
  but clk_cal at cph 31, 16 and 8 moved by 56, 17 and 7 ps. The settling that is left lies
  in the cph line and not in the AC-coupled receiver, so the mid-supply start does not
  shorten it, and the deck was kept.

Decks by part
-------------

The offset and resolve benches need only some decks, so ``measure_parameters`` takes the
parts to run (Enatrim link model, Parameters from block simulations). The two DAC transfer
decks now hold one DAC each (13 threshold and 15 trim copies, each with its own code-0
copy), where they held 14 copies of mixed DACs, so that the resolve bench runs the
threshold DAC alone. The whole set runs the same decks as before.

=========================  ==============================  ======================
Bench                      Parts                           Decks (CPU s)
=========================  ==============================  ======================
model (whole set)          all                             600 (typical)
offset, per sample         front_long_2, clocks, decision  327 (typical, seed 1)
resolve, per corner        h1_parts("long"), 6 decks       312 (slow)
=========================  ==============================  ======================

What was left was the cost of the clock receiver and of bisection with 15 slicers in a
circuit. The clock deck alone was about 260 to 310 s, and every offset sample needs it for
the cph scan. For a while the benches shared the decks' results between them. Every bench
now simulates its own decks, and the note block simulation cost records how the decks were
cut to make that affordable.

Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan.
Each finding below is a case worked through the plan that failed. The plan was fixed and no requirement was eased.
The last column names the testbench or run that covers the finding, or says that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Each phase's calibration clock lay 90 degrees after its own data clock. The 1100 crossings are 2 UI apart,
       so one phase sampled the middle of 11 and 00 (100 to 350 mV), never saturated and kept its raw offset
       without a flag.
     - serious
     - All four slicers take one calibration clock clk_cal. The logic sets qsel (clk_q or clk_qb) from the
       preamble read on the data clocks.
     - Logic bench with both preamble alignments, and the offset bench. Not built yet.
   * - 2
     - The residue s at the calibration clock was unbounded. One RC-CR branch is only 45 degrees from its input,
       and the RC spread moves it further, so a saturation code could fall outside the trim range and a coarse
       step could jump over a narrow window.
     - serious
     - Data and calibration clocks come from the two branches of one polyphase fed by a band-limited receiver.
       The residue must stay at or below 30 mV at every corner on both channels. Trim range at least 80 mV at
       the weakest corner, LSB at most 2.5 mV at the strongest. Coarse hands over to fine when the vote changes
       sign.
     - clkbuf phase bench at three corners and the trim DAC range bench at three corners (first cut). The
       model's residue per corner and the logic case at s = 30 mV are not built yet.
   * - 3
     - The slicer outputs rest low and pulse high, but the SR latch was a NAND latch, which holds only while
       both inputs are high. Every bit read as 1.
     - serious
     - NOR SR latch. The rest level of every return-to-zero port is stated.
     - DFE-phase hold bench (decision held through the reset half) and the PRBS rows.
   * - 4
     - The sequencer could not tell when the preamble ended, so calibration could run on PRBS7 or the search on
       the preamble.
     - serious
     - The offset step lasts exactly 4000 word clocks with every state machine frozen once done. A lock step
       waits for 16 error-free PRBS7 words, with a time-out and a flag.
     - Logic bench cases. Not built yet.
   * - 5
     - Tracking saw only which output fired, so an offset step in an open eye changed nothing, and 1100 or 1010
       traffic walked every trim to its end.
     - serious
     - Late flags on clk_late carry the timing of decisions, and the filter votes only on reads that hold both
       a selected one and a selected zero.
     - Phase detector in the DFE phase (built). Logic cases with 1100 and 1010 during tracking and the model's
       step-tracking row are not built yet.
   * - 6
     - The phase-detector enable was the mux select alone, so during calibration each detector counted one
       crossing type and the search settled at +s.
     - minor
     - en = cal or (track and sel).
     - Phase-detector gating in the DFE phase (built). The offset bench is not built yet.
   * - 7
     - The centre tap's 3.2 kOhm Thevenin resistance and the 100 nF board coupling gave a 0.64 ms common-mode
       time constant, so training ended with the input common mode at 0.16 V.
     - serious
     - rx_term precharges its centre tap through a low resistance while pre is high, and the reset step lasts
       a register-set count (16384 word clocks by default).
     - Termination power-up bench from a discharged start at three corners (make term-powerup).
   * - 8
     - The CPU budget was 1.5 to 2.5 times low.
     - serious
     - Budget 130 to 200 CPU minutes. A CTLE and slicer deck is timed first and the lane length set from it,
       offsets are bisected inside one ngspice session and longer sweeps are make targets.
     - CTLE and slicer timing deck, and the lane's CPU time per simulated bit.
   * - 9
     - Each DAC's current is its input-referred range times the slicer pair's transconductance, so the DACs
       alone exceeded their power line, and the trim DAC ran through the precharge devices during reset.
     - minor
     - Both DACs carry current only while the slicer evaluates. The slicer line is 1.5 mW.
     - Energy row.
   * - 10
     - The rsil spread moves the slicer input common mode from about 1.05 V (fast, cold) to 0.70 V (slow, hot),
       and the DAC steps move with it.
     - minor
     - The slicers and DACs are designed over that range, and the trim range is set at the weakest corner.
     - Slicer threshold bench at three corners.

Second review
-------------

A second reading of the plan and the specification found five more cases. None was simulated by the reviewers.
Each was checked here with the shortest run that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - After the long channel the 1100 preamble is nearly a sine, and its crossing is not at the fixed 90 degree
       clock. The residue s at clk_cal can exceed the trim range, so every slicer is flagged with no offset.
       The preamble residue bench shows it: s is small at 90 degrees only when clk_i sits exactly at the pulse
       centre, and the crossing moves 1.4 mV/ps (long) to 6 mV/ps (short), so 20 ps of data-clock error
       on the long channel already exceeds 30 mV.
     - serious
     - clkbuf delays clk_cal after the qsel choice by a 5-bit code (cph), so that with qsel every phase of the
       period can be reached. The logic must step cph until both saturation codes lie inside the trim range.
     - Preamble residue bench (``benches/preamble_residue.py``): with the final delay line the best code gives
       3.6 mV (short, typical) and 23.4 mV (long, slow). The step can still exceed the span within 30 mV at the
       slow corner, which is listed. The stepping logic is not built yet.
   * - 12
     - The h1 search tried only 0 to 150 mV, so a clipped error-free range ranked boost codes wrongly and its
       middle was a wrong threshold. The lane at typical confirms that the CTLE over-equalises and needs a
       negative h1.
     - serious
     - The threshold DAC is signed (sign and 5 bits). The search must rank boost codes by the full error-free
       width and never take the middle of a range clipped by the DAC.
     - Lane sampling sweep (negative h1 code chosen at typical). The search logic is not built yet.
   * - 13
     - One fixed clk_late delay suits one overdrive only, so tracking would see no late decision on one
       channel and only late decisions on the other. The slicer's decision time at 100 mV of overdrive spans
       154 to 296 ps over the corners.
     - serious
     - clkmux sets the clk_late delay by a 4-bit code (late), and the logic must hold it where only some
       selected decisions are late.
     - Late-clock coverage table (slicer resolve and clkmux delay benches at three corners). The logic and the
       model's step-tracking check that the trim removes the step are not built yet.
   * - 14
     - A transmitter that holds the preamble longer than the offset step makes the lock step time out and the
       search score preamble data as errors, so the receiver tracks with undefined codes.
     - serious
     - A lock time-out raises its flag but must not start the search. The sequencer keeps retrying, stepping
       boost and h1, until PRBS7 is seen, and defines its codes when no code is error-free.
     - Logic bench case with a long preamble. Not built yet.
   * - 15
     - Repeating traffic whose selected ones and zeros follow different bits two places earlier walks the trim
       by the second postcursor, although every read holds a selected one and a selected zero.
     - serious
     - Votes are qualified by the received words, and a trim holds unless its selected ones and zeros each
       followed both values of the bit two earlier, in equal shares.
     - Logic bench case with repeating traffic and h2 in the model. Not built yet.

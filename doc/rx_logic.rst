rx_logic
========

The logic is not built yet. This page holds the rules that it must keep, so that the bench and the model can be
written against them. It runs on wclk and contains the gearbox from 8 to 16 bits, the PRBS7 checker, one offset
state machine per slicer, the h1 and boost search, the training sequencer with its time-outs and the register
block.

Training sequence
-----------------

.. list-table::
   :header-rows: 1

   * - Step
     - Data from the transmitter
     - Action
     - Ends
   * - reset
     - any
     - pre high, wclk running, codes at their reset values
     - a register-set count, 16384 word clocks by default
   * - offset
     - 1100 preamble
     - qsel from the preamble read on the data clocks, cph stepped until both saturation codes of every slicer
       lie inside the trim range, cal high, thresholds zero, all four offset state machines, each frozen once
       done
     - exactly 4000 word clocks
   * - lock
     - PRBS7
     - cal low, data clocks, wait for 16 error-free PRBS7 words
     - lock; a time-out after 4096 word clocks raises its flag and the step retries
   * - search
     - PRBS7
     - every boost code and every signed h1 code scored on PRBS7 errors
     - all codes scored
   * - track
     - PRBS7 or traffic
     - late-flag votes, fine steps only, late code held where only some selected decisions are late
     - reset

Rules
-----

* The calibration clock is moved by cph (clkbuf) after the qsel choice. The offset step must not hand a slicer to
  the fine search while one of its saturation codes lies at an end of the trim range because of the residue.
* The h1 search covers both signs of the threshold DAC. Boost codes are ranked by the full width of their
  error-free h1 range, and the middle of a range that the DAC clips is never taken.
* A lock time-out raises its flag but does not start the search. The sequencer keeps retrying, stepping boost and
  h1, until PRBS7 is seen. When no code is error-free, it keeps the reset codes and raises a flag.
* During tracking the late code (clkmux) is held where only some selected decisions are late.
* A tracking vote counts only when the slicer's selected ones and zeros in the voting window each followed both
  values of the bit two earlier, in equal shares, as read from the received words. Otherwise the trim holds.

Trim DAC carry
==============

The trim DAC must be monotonic at every code (Enatrim architecture, Blocks and ports). On the offset testbench at the typical corner, mismatch seed 1, the p slicer's threshold moves as follows with its trim code.

.. list-table::
   :header-rows: 1

   * - Code
     - 1
     - 2
     - 3
     - 4
     - 8
     - 16
   * - Shift from code 0 (mV)
     - -10.9
     - -12.5
     - -22.8
     - -15.7
     - -29.5
     - -54.9

Code 3 moves the threshold 7.1 mV further than code 4, so the transfer reverses at the carry from 3 to 4. The figures come from ``python3 benches/offset.py --corner typical --seed 1 --trim nearest`` (codes 1, 2, 3, 8 and 16) and the same command with ``--trim 4,0`` (code 4), schematic, 20 ps maximum step, thresholds to 0.8 mV.

Cause
-----

The pattern matches the charge steps of the first cut (Enatrim design review, case 17): each enabled bit adds a step set by its switched capacitance rather than its current, so code 3 (two bits) steps further than code 4 (one bit). It was not traced further here, and no fix was tried, because the cell belongs to the trim DAC and not to the testbench.

Effect
------

A state machine that steps through code 3 on its way to 4 sees a reversal of about 7 mV, larger than two mean steps. The offset testbench gives the model the transfer at the measured codes only, so between them the state machine can settle on a code whose real offset differs from the model's, and the testbench then measures that code. With ``--trim nearest`` the p slicer of seed 1 ended at code 2 with 4.11 mV after trim, where code 4 gives 0.95 mV.

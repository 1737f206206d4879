Trim DAC carry settling
=======================

A trim code that changes from 31 to 32 must not disturb any decision by more than one LSB (Enatrim design
review, case 27). The steered cell takes its code through latches that are transparent while clk is low, so a
change during an evaluation waits for the next precharge.

Run
---

``python3 benches/trim_carry.py --corner slow`` (``make trim-carry`` runs the three corners), schematic, once
at slow only. Typical and fast were not run.

The bench first takes the thresholds with the code held at 31 and at 32. For 32 the code is changed from 31 at
60 ps, 440 ps before the first decision, and that threshold came out at -143.7 mV against -97.6 mV for 31, about
15 LSB beyond it instead of one (the mean step at slow is 3.1 mV). The "one LSB" of the run was therefore 46.1
mV, so the input levels lay 46 mV outside the two thresholds.

.. list-table::
   :header-rows: 1

   * - Change after the rising clock edge (ps)
     - Wrong decisions (of 12)
   * - 0 to 1200 in steps of 200, 1500, 1540 to 1620
     - 0
   * - 1400
     - 1

Even with a 46 mV margin one decision was wrong when the code changed 1400 ps after a rising edge, which is
200 ps before the next one and inside the precharge half. A change during the evaluation (0 to 800 ps) and one
just before the next edge (1540 to 1590 ps, which the latch passes on after that evaluation) disturbed nothing.

Cause
-----

Both results point at a slow settling of the DAC current after a code change, longer than the 440 ps of the
held-32 run and than the 200 ps before the next decision. The likely paths are the bit drains, which move between
the dump level and the summing node, and nbias, which is disturbed through the mirrors' gate-drain capacitance
and recovers only through the 5 µA reference diode against about 1 pF of cap_cmim in each DAC. Neither has been
simulated on its own.

Status
------

Case 27 is not closed. Ways to try: take the code on the falling clock edge (a flip-flop instead of the
transparent latch), so that every change has the whole precharge half to settle, hold both ends of a bit switch
at one level so that a code change moves no drain, and give nbias a lower impedance. The bench must also let a
held code settle for several periods before its threshold is taken.

Trim DAC steering
=================

This note covers trimdac and thdac, which share one cell.

Fault
-----

The first cut reset its summing nodes to vss while the slicer precharged and let the bit mirrors sink current
from the integrating nodes only while it evaluated. At every rising clock edge the drain of each enabled bit was
charged from vss out of the integrating node, and that charge followed the count of top mirror devices (1, 1, 1,
2, 4, 8) rather than the bit currents (1 to 32). At typical, trim code 1 gave -11.95 mV, code 3 -24.24 mV, code 4
-17.43 mV, code 15 -65.24 mV and code 16 -61.59 mV, so the transfer reversed at every major carry (Enatrim
design review, case 17). The threshold DAC had steps of about 9.1 mV at small codes for the same reason.

Fix
---

Every bit current now flows in both clock halves. While clk is low it is steered into a dump from vdd, and while
clk is high into outp or outn. The steering switches of both halves are the same size and have their gates at
vdd, so each summing node sits one gate-source voltage below vdd in both halves and does not move at the clock
edge. During evaluation the switch into the integrating node stays in saturation until that node has fallen by
about a threshold, so it works as a cascode for the part of the integration that sets the decision.

The code and sign are held in latches that are transparent while clk is low, so a new code reaches the bit
switches only during precharge. Each bit is built from unit cells (one mirror and one set of switches each), so
the capacitance that an enabled bit adds to the selected summing node grows with its weight and cannot reverse
the transfer. The sign is decoded per bit by two NOR gates, and every bit has a switch of the same size to each
summing node, so both summing nodes carry the same junction capacitance at any code and sign.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Cell tried
     - Result
   * - steered cell with one common sum for all bits, switched to sump or sumn by the latched sign
     - at typical, code 0 with sign 1 moved the threshold by -20.5 mV against sign 0, and code -1 gave -18.4 mV,
       the wrong sign. The common sum and the drains of all enabled bits hung on one side only, and once the
       integrating node had fallen by a threshold that capacitance loaded it.
   * - unit cells with a per-bit sign decode, no keepers
     - monotonic over the short code set at fast and slow, but codes ±1 stood 14.3 and 15.4 mV from code 0 at
       fast and 17.2 and 17.6 mV at slow. A summing node with no bit current floated up to near vdd (1.07 V at
       slow), so its clock switch conducted as soon as the integrating node began to fall and its junctions
       loaded that side from the start of the evaluation.
   * - the same with two keeper units on each summing node (this cell)
     - see the results in the DAC document

The second attempt was run with ``python3 benches/dac_transfer.py --short --dac trim`` at fast and slow. Its
steps away from zero were 1.0 to 1.6 mV an LSB at fast and 3.0 to 4.2 mV at slow, so the slow corner, with its
0.70 V input common mode, is the strongest corner for both DACs and fast is the weakest.

The first attempt was run with ``benches/slicer_threshold.sp`` at typical and fast (``python3 -m enatrim.spice
benches/slicer_threshold.sp --corner typical``), with a 2.5 µA trim LSB and a 5 µA threshold LSB. At fast its
trim +63 moved the threshold by -39.2 mV and at typical by -56.8 mV, about 0.6 and 0.9 mV an LSB.

Status
------

The steered cell with keepers is monotonic over the short code set at fast and slow, with no step at zero
larger than 4.3 mV at slow and 2.3 mV at fast, and the trim range is ±82.9 mV at fast, the weakest corner. The
steps of at most 2.5 mV are not met at slow, the strongest corner, where they are 2.9 to 4.8 mV. The ratio of the
slow to the fast step is about 2.4, while the range and step limits together allow at most 2.5 mV over 80/63 mV,
about 2.0, even for a perfectly linear DAC. A fixed reference current cannot meet both, because the slicer's
transconductance at 0.70 V input common mode (slow) is much lower than at 1.05 V (fast). Two ways remain: a DAC
reference that follows the slicer pair's transconductance (for example a replica pair biased at the slicer input
common mode), or a slicer pair whose transconductance spreads less over the corners.

The steps at the major carries exceed their neighbours by about 1.5 mV at both corners. Each bit is built from
the same unit, so the static currents are in exact ratio, and the cause has not been analysed.

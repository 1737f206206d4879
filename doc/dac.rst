Trim and threshold DACs
=======================

The trim DAC (trimdac) and the threshold DAC (thdac) are one steering cell with six and five magnitude bits.
Both sink a signed current from the integrating nodes of their slicer while it evaluates. A positive code (sign
low) sinks from outp. On the trim port this lowers the input-referred threshold, and on the p slicer, whose thdac
has outp on thn, a positive threshold code raises it (Enatrim architecture, Blocks and ports).

Operation
---------

Every bit is a group of unit mirrors on nbias (w=1 µm, l=1 µm, 5 µA in trimdac, w=2 µm, 10 µA in thdac), 2^k
units for bit k. Its current flows in both clock halves. A disabled bit is steered straight to vdd. An enabled
bit is steered to the summing node sump (sign low) or sumn (sign high), and each summing node goes to a dump from
vdd while clk is low and to outp or outn while clk is high. The four clock switches are the same size with their
gates at vdd, so a summing node sits one gate-source voltage below vdd in both halves and does not move at the
clock edge. During evaluation the switch into the integrating node stays in saturation until that node has
fallen by about a threshold, so the summing node holds its level for the part of the integration that sets the
decision.

Two keeper units on each summing node carry current at every code. Without them a summing node with no bit
current floats up to near vdd and joins its integrating node early in the evaluation, which gave a step of 14 to
17 mV between codes 0 and 1.

The code and sign pass through latches that are transparent while clk is low and hold while it is high, so a new
code reaches the bit switches only while the slicer precharges. A code that changes during an evaluation takes
effect at the next falling edge. The sign is decoded per bit by two NOR gates (enp = code and not sign, enn =
code and sign), and every unit has one switch to each summing node, so both summing nodes carry the same junction
capacitance at any code and sign.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Dir
     - Description
   * - code0 to code5 (thdac code0 to code4)
     - in
     - magnitude, code0 is the LSB, taken while clk is low
   * - sign
     - in
     - high for a negative code, taken while clk is low
   * - clk
     - in
     - slicer clock clk_s
   * - nbias
     - in
     - gate of the 5 µA reference unit (w=1 µm, l=1 µm), from nbias_dac
   * - outp, outn
     - inout
     - integrating nodes, current sunk from outp for a positive code
   * - vdd, vss
     - supply
     - 1.2 V supply and ground

Results
-------

Figures from the schematic, short code set, ``python3 benches/dac_transfer.py --short`` (the tables are
``doc/dac_transfer_short_fast.csv`` and ``doc/dac_transfer_short_slow.csv``). A step is the threshold change per
code between neighbouring measured codes, counted positive in the intended direction. The range is the smaller of
the two ends. The typical corner, the threshold DAC at slow and the full sweep of ``make dac-transfer`` have not
been run.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Figure
     - trim, fast
     - trim, slow
     - threshold, fast
   * - mean step (mV)
     - 1.32
     - 3.14
     - 2.95
   * - smallest step (mV)
     - 0.98
     - 2.92
     - 2.58
   * - largest step (mV)
     - 3.51
     - 4.80
     - 4.85
   * - monotonic
     - yes
     - yes
     - yes
   * - step from code 0 to +1 and to -1 (mV)
     - 1.25, 2.25
     - 3.81, 4.33
     - 2.93, 3.83
   * - range (mV)
     - ±82.9
     - ±197.3
     - ±90.9

The slow corner, with its 0.70 V input common mode, gives the largest steps in millivolts, and fast the
smallest, so slow is the strongest corner and fast the weakest for both DACs. The trim range of ±80 mV is met at
fast. The trim steps of at most 2.5 mV are not met at slow, where the mean step is 3.1 mV, and the largest steps
lie at the major carries (31 to 32 and -31 to -32, 4.8 mV at slow and 3.1 to 3.5 mV at fast). The threshold DAC
reaches ±91 mV at fast against about ±150 mV, and its steps of 2.6 to 4.9 mV at fast leave a quantisation of
half a step, 1.3 to 2.4 mV. At slow its steps are expected to be about 2.3 times larger (the trim ratio), which
would miss the 3 mV threshold-quantisation line of the vertical budget, but this has not been simulated.

At slow, decisions within a few tens of microvolts of the threshold are still open 700 ps after the clock. The
bisection then takes the larger output, so these decisions only set the last step of the search.

Every bit current flows at every code. From the unit counts it is 335 µA for trimdac and 350 µA for thdac at 5
µA a unit. ``benches/slicer_resolve.sp`` at typical (``python3 -m enatrim.spice benches/slicer_resolve.sp
--corner typical``, schematic) gives the figures below for one slicer with both DACs. Four slicers with their
DACs draw 3.8 mW at codes zero, over the 2.6 mW line of Enatrim architecture, Budgets.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Figure, typical
     - Value
   * - decision at 20 mV (ps)
     - 270
   * - decision at 1 mV (ps)
     - 394
   * - kickback, peak (mV)
     - 3.3
   * - supply power, codes zero (µW)
     - 949
   * - supply power, threshold 16 and trim 32 (µW)
     - 737
   * - clock input (fF)
     - 57.5

``benches/slicer_threshold.sp`` at typical (same command form, schematic, second decision after start, ideal 5
µA reference) gives threshold codes ±16 at +50.4 and -51.0 mV and ±31 at +101.1 and -101.7 mV (mean step 3.27
mV, code 16 within 0.6 LSB of the straight line), trim codes +1 and -1 at -1.46 and +2.44 mV, and ±63 at -91.8
and +92.5 mV (mean step 1.46 mV). The sign alone at code zero moves the threshold by -0.73 mV (thdac) and +0.85 mV
(trimdac).

Testbenches
-----------

``benches/dac_transfer.py`` takes the threshold of a p slicer at each code by bisection on the differential
input, inside one ngspice session a DAC and corner. The slicer carries both DACs, the m slicer shares its clock
and inputs, and each output drives the gates of a mux and a pd input with 8 fF of wire. The clock comes from a
50 Ω source through the clkmux driver stage, the input from 350 Ω a side and steps to its value 200 ps before the
clock, and nbias comes from the bias block on 100 µA. The input common mode is 0.90 V at typical, 0.70 V at slow
and 1.05 V at fast. The threshold is taken on the first decision after the operating point. The first code is
searched over ±300 mV in 13 steps, every later one in a window about the value that the codes before it predict,
in 8 steps, and a result at a window edge is searched again over the whole range. ``make dac-transfer`` runs
every code of both DACs at the three corners and writes ``doc/dac_transfer.csv``, and ``make
dac-transfer-short CORNER=name`` runs the short code set (0, ±1 to ±4, ±7, ±8, ±15, ±16, ±31, ±32, ±63) at one
corner. The figures are computed by ``enatrim/dac.py``.

``benches/trim_carry.py`` holds the trim code at 31 and at 32 and takes both thresholds, then drives the input one
LSB above the threshold of 31 and one LSB below that of 32 while the code steps from 31 to 32 and back, each
bit through two kit inverters from 200 Ω with bit 5 moving 40 ps ahead of bits 0 to 4. The change is placed at
phases from 0 to 1620 ps after a rising clock edge, in steps of 200 ps and of 10 to 20 ps just before the next
edge. A decision of the wrong sign means that the code change moved the threshold by more than one LSB. ``make
trim-carry`` runs it at the three corners.

Carry
-----

At slow the carry bench found one decision disturbed by more than 46 mV when the code changed 200 ps before a
rising clock edge, and a threshold taken 440 ps after a change from 31 to 32 lay about 15 LSB beyond the one of
31. A new code therefore needs more settling than the latch gives it. The run is described in the note trim DAC
carry settling.


Sign fault
----------

The fault ``tests/faults/trimdac_sign.patch`` exchanges the names of the two outputs of the trim DAC's sign latch,
so a positive code is steered to sumn and raises the threshold. Applied with ``patch -p1`` to a copy of the tree
and rebuilt with ``make netlists``, ``python3 benches/model.py --corner typical`` measures a trim transfer of
+95.3 mV at code 63 and -95.7 mV at -63. The offset logic then drives every trim to 63 from both starts and raises
the offset flags, and both settle figures come out as 4001 word clocks (the slicers never came within 10 mV).

.. list-table::
   :header-rows: 1

   * - Tree
     - settle_positive_words
     - settle_negative_words
     - Trims after the offset step
   * - clean
     - 1396
     - 1410
     - 29 and -28
   * - fault applied
     - 4001
     - 4001
     - 63 and 63

The run was repeated on the present tree at typical, with the nine decks that hold no trim DAC taken from the
clean tree's run and the other three simulated (920 CPU s). The clean tree gives 1088 word
clocks from both starts and trims 30 and -29, the copy with the fault 4001 from both, with every trim at 63 and
-63 and every flag raised. The fault is entered in the sign-off configuration against the positive settle row.

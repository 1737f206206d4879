deser first cut
===============

Design
------

The deserialiser is built from one flip-flop cell, ``dff``, a static master-slave flip-flop with transmission gates that captures on the rising edge of clk. The master is transparent while clk is low. Both latches hold through clocked feedback inverters, so every state is static and a stopped clock loses nothing. The flip-flop makes its own clkb with one inverter, and q is the output of the slave's forward inverter (0.5 µm / 1.0 µm), which drives another flip-flop, 3 fF and a short wire. It has 18 devices and no reset.

``clkdiv`` is a two-bit Johnson counter on clk_i. A third flip-flop retimes rst, and a NOR gate forces the counter to zero while the retimed rst is high. wclk is the second counter bit through two inverters (the last one 1.2 µm / 2.4 µm), so it has a 50 % duty cycle and a period of four clk_i periods (6.4 ns).

``deser`` holds the two shift registers and the word register. The odd shift register (odd1 to odd4) takes d_odd on clk_ib. d_even is first captured by even0 on clk_i and then shifted through even1 to even4 on clk_ib. Both shift registers therefore change just after a clk_ib rising edge, and the word register, clocked by wclk, loads half a clock period away from every shift. If each shift register ran on its own phase clock, one of them would shift on the clock edge that wclk follows, and the word register would race it at every word.

.. list-table::
   :header-rows: 1

   * - Block
     - Port order
   * - dff
     - ``d clk q vdd vss``
   * - clkdiv
     - ``clk rst wclk vdd vss``
   * - deser
     - ``d_even d_odd clk_i clk_ib wclk word0 word1 word2 word3 word4 word5 word6 word7 vdd vss``

In the lane, clkdiv's clk is connected to clk_i, and its wclk drives deser's wclk pin and the logic.

Clock edges
-----------

.. list-table::
   :header-rows: 1

   * - Register
     - Clock
     - Data taken
   * - even0
     - clk_i rising
     - d_even, one clk_i period after the even sample that produced it
   * - even1 to even4
     - clk_ib rising
     - even0 and the even stages, half a period after even0 changed
   * - odd1 to odd4
     - clk_ib rising
     - d_odd, one clk_ib period after the odd sample that produced it
   * - clkdiv counter and rst retiming
     - clk_i rising
     -
   * - word0 to word7
     - wclk rising
     - the shift registers, 0.5 clock period after their last shift

d_even changes 0.4 to 0.7 ns after clk_i rises and holds 1.6 ns, so even0 sees at least 0.9 ns of setup and 0.4 ns of hold. d_odd is taken the same way on clk_ib.

Bit order
---------

A word is presented on the wclk rising edge that follows a clk_i rising edge E. word0 is the earliest bit in time and word7 the latest. The sample times below are the slicer clock edges that produced each bit.

.. list-table::
   :header-rows: 1

   * - Word bit
     - Register
     - Phase
     - Sampled at
   * - word0
     - even4
     - even
     - clk_i rising, E - 8.0 ns
   * - word1
     - odd4
     - odd
     - clk_ib rising, E - 7.2 ns
   * - word2
     - even3
     - even
     - clk_i rising, E - 6.4 ns
   * - word3
     - odd3
     - odd
     - clk_ib rising, E - 5.6 ns
   * - word4
     - even2
     - even
     - clk_i rising, E - 4.8 ns
   * - word5
     - odd2
     - odd
     - clk_ib rising, E - 4.0 ns
   * - word6
     - even1
     - even
     - clk_i rising, E - 3.2 ns
   * - word7
     - odd1
     - odd
     - clk_ib rising, E - 2.4 ns

Every word therefore starts with an even bit. The word clock edge lies 10 UI plus the clk_i to wclk delay after the sample of word0, and 3 UI plus that delay after the sample of word7. The allowance after the last sample in Enatrim architecture, Budgets is 0.9 + 1.0 + 2.0 = 3.9 UI, and the block uses 3.42 UI at the slow corner.

Start
-----

While rst is high, wclk is held low. It goes low, at the latest, on the third clk_i rising edge after rst rises, and it never produces a short pulse because it only changes on clk_i edges. After rst falls, the first wclk rising edge follows the third clk_i rising edge that sees rst low, and then every fourth one. The word presented on that first edge has its word0 sampled three clk_i periods before the first clk_i edge that saw rst low. The retiming flip-flop keeps a late rst from reaching the counter, but rst must still fall outside the capture window of a clk_i edge (0.1 ns before it to the edge itself at the slow corner) for this count to hold exactly. Otherwise the boundary moves by one clk_i period (two bits).

Testbench
---------

``benches/deser_word.sp`` drives clk_i and clk_ib from pulse sources with 50 ps edges through 200 Ω and 10 fF, releases rst through 1 kΩ between clk_i edges 5 and 6, and drives d_even and d_odd through kit inverters (0.5 µm / 1 µm) from sources with 50 ps edges. d_even changes 0.4 ns after clk_i and d_odd 0.7 ns after clk_ib, which are the two ends of the DFE output window. wclk carries 20 fF and a 1 µm / 2 µm inverter. Every word bit carries 10 fF and a 0.3 µm / 0.6 µm inverter. Eight words are sent and each is read half a word clock after its wclk edge. A bit counts as an error unless it is within 10 % of the correct rail, and the deck exits with an error when any bit is wrong, when a wclk edge is missing or off the 6.4 ns period, or when a delay is not measured.

The shift register clock to q is measured on odd1. ``settled_before_wclk`` is the time from the last shift (clk_ib plus clock to q) to the wclk edge, and ``stable_after_wclk`` the time from the wclk edge to the next shift. The word register needs about 0.1 ns of the first and none of the second (see below). Supply power is the average over four word clocks from the block supply, which feeds only clkdiv and deser. The clock pin capacitance is the charge drawn on a rising edge less the bench wire, and the clock pin power is that capacitance times vdd squared times 625 MHz, which the clock buffer supplies.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - word_errors (64 bits)
     - 0
     - 0
     - 0
   * - wclk_start_edges
     - 3
     - 3
     - 3
   * - clk_i to wclk (ps)
     - 239
     - 335
     - 176
   * - wclk to word, slowest bit (ps)
     - 206
     - 297
     - 144
   * - wclk to word, fastest bit (ps)
     - 160
     - 230
     - 113
   * - shift register clock to q (ps)
     - 113
     - 157
     - 83
   * - settled_before_wclk (ps)
     - 926
     - 978
     - 893
   * - stable_after_wclk (ps)
     - 645
     - 581
     - 689
   * - d_even after clk_i, d_odd after clk_ib (ps)
     - 405, 701
     - 416, 715
     - 396, 692
   * - supply power (µW)
     - 84.6
     - 75.5
     - 95.5
   * - clk_i, clk_ib pin capacitance (fF)
     - 12.1, 22.7
     - 11.7, 21.8
     - 12.7, 23.7
   * - clock pin power (µW)
     - 31.4
     - 27.2
     - 36.1
   * - CPU time (s)
     - 99
     - 111
     - 102

The figures come from the schematic with ``python3 -m enatrim.spice benches/deser_word.sp --corner typical --rundir build/runs/deser_word_typical``, and the same with ``slow`` and ``fast``. Supply and clock pin power together are 0.12 mW at typical, against 0.4 mW for the deserialiser and divider in Enatrim architecture, Budgets. The clk_ib pin carries twice the load of clk_i (eight flip-flops against four), which the clock buffer must allow for in its phase matching.

The flip-flop alone was characterised in a separate deck that is not in the repository (one dff driving another, 3 fF, d and clk through 200 Ω with 50 ps edges). The setup time lies between 60 and 100 ps at the slow corner and between 40 and 60 ps at typical and fast. Data that leaves 20 ps after the clock edge is still captured at every corner, and data that leaves 20 ps before it is not, so the hold time is at most 0 ps. The clock to q delay is 123 ps at the slow corner, 88 ps at typical and 67 ps at fast.

Not yet done
------------

The deck was run once at each corner. Each data phase was run at one end of its window only (d_even early, d_odd late), mismatch and supply noise were not run, and the rst release was not swept across a clk_i edge. The race between the master opening and the slave closing at the falling clock edge is exercised by every capture in the testbench but was not measured as a margin.

Trim DAC range at fast
======================

At the fast corner three decks gave three trim ranges for the same schematic: the link model's transfer deck about ±54 mV, ``benches/slicer_threshold.sp`` ±49.9 mV and ``benches/dac_transfer.py`` ±84 mV. A fourth deck built as the lane runs the DAC gives about ±50 mV, so the trim DAC really falls short of the ±80 mV that the architecture asks for at the weakest corner, and the transfer bench overstates it.

Cause
-----

The input-referred reach of the trim DAC depends on the edge of the slicer clock and on the source that drives the slicer inputs, not only on the DAC reference current. Every deck here runs the DAC reference from the bias block or from an equal 5 µA into the same 1 µm by 1 µm diode, so the unit current is the same in all of them (note slicer threshold deck range at fast). They differ in the clock and the input source.

.. list-table::
   :header-rows: 1

   * - Deck
     - Slicer clock (10 to 90 %)
     - Input source
     - Evaluation read
   * - model transfer deck (``enatrim/link.py``, ``transfer_deck``)
     - 50 ps ramp through 200 ohm onto clk, 72 ps
     - CTLE common mode (1.020 V) and output resistance (154 ohm)
     - first, from the operating point
   * - ``benches/dac_transfer.py``
     - copy of the clkmux driver into 16 fF, 38 ps
     - 1.05 V through 350 ohm, 8 fF
     - first, from the operating point
   * - lane (``spice/rx_lane.sp``)
     - clkmux into the drawn core's clk_s wire (89 fF), 58 ps
     - CTLE output
     - every period

In the lane, clk_s carries the extracted 89 fF of the drawn core's wire, which the transfer bench leaves out. Its faster edge gives the DAC about 14 mV more reach at code 63, and its 350 ohm source about 7 mV more than the CTLE's 154 ohm. The model's 72 ps ramp is slower than the lane's clk_s and gives about 4 mV more than the lane.

Figures
-------

Threshold shift at trim codes +63 and -63 against code 0, p slicer, fast corner, schematic.

.. list-table::
   :header-rows: 1

   * - Deck
     - +63 (mV)
     - -63 (mV)
   * - model transfer deck, the ``trim_dac`` part of ``make model CORNER=fast``
     - -53.4
     - +54.9
   * - ``make dac-transfer-short CORNER=fast`` (``--dac trim``)
     - -84.4
     - +85.4
   * - transfer bench deck, codes 0 and ±63 only
     - -84.2
     - +85.2
   * - the same with the model's clock (50 ps ramp through 200 ohm, no driver)
     - -56.3
     - +57.0
   * - the same with the model's clock and 1.02 V
     - -58.0
     - +58.7
   * - transfer bench deck with 89 fF more on clk
     - -70.3
     - +71.2
   * - the same, read at the third evaluation of a 1.6 ns clock
     - -66.0
     - +66.8
   * - the same with 154 ohm, 30 fF and 1.02 V at the inputs
     - -58.7
     - +59.4
   * - DFE phase deck, without the drawn wire on clk_s
     - -62.4
     - +63.4
   * - DFE phase deck, with 89 fF on clk_s (the lane's DAC)
     - -49.3
     - +50.2

The DFE phase deck holds one ``dfe_phase`` (schematic core, its clkmux and latch) with the bias block fed 100 µA, its inputs at the CTLE's common mode through the CTLE's output resistance and 30 fF of wire (``benches/phase.py``, ``phase_lines``, as the offset bench builds it), clk_i from an 83 ps edge through 50 ohm, late code 64, and 89 fF added to clk_s in a copy of ``spice/dfe_phase.sp``, the wire that the drawn core's extraction gives (``CORE_CLOCK_WIRE`` in the link model). The p slicer's threshold is bisected in 12 steps over ±150 mV, each step a transient of three clock periods read at the third evaluation. clk_s rises from 10 to 90 % in 58 ps there.

The rows other than the first two come from scratch decks built from the transfer bench's ``deck`` and from ``benches/phase.py``, which are not kept. Each phase deck run took about 365 CPU seconds.

Slow corner and reference current
---------------------------------

The same DFE phase deck at the slow corner (CTLE common mode 0.925 V, 315 ohm) gives -117.2 and +117.7 mV at codes +63 and -63, a mean step of 1.86 mV. The transfer bench reads 2.9 to 4.8 mV steps at slow with its faster clock, so the trim DAC's step figures at slow are overstated by the same cause. The slow to fast ratio of the reach is 2.35 in the DFE phase deck.

Two scratch changes of the DAC reference in a copy of the bias netlist were run in the DFE phase deck at fast only, to see how the reach follows the unit current. Neither was kept.

.. list-table::
   :header-rows: 1

   * - DAC reference
     - +63 (mV)
     - -63 (mV)
   * - 5 µA into M9, 1 µm by 1 µm (the cell)
     - -49.3
     - +50.2
   * - 5 µA into M9 at 1.25 µm long, about 6.25 µA a unit
     - -61.4
     - +62.3
   * - 10 µA into M9 (M6 at m = 2)
     - -136.7
     - +137.7

A reference that is the same at every corner and reaches ±80 mV at fast would give about 190 mV at slow, a mean step near 3 mV, so raising nbias_dac alone trades the fast range for the slow step. A reference that grows from slow to fast, or a DAC whose reach does not follow the clock edge, is needed. The DAC cell is part of the drawn core and was not changed.

Status
------

The DAC as the lane runs it reaches about ±50 mV at fast. The model's deck is the nearest of the three decks to the lane but still 4 to 5 mV optimistic, and the transfer bench is 34 mV optimistic. The circuit and the decks were not changed here. With the present cell ``make model CORNER=fast`` gives ``settle_positive_words = 2132`` and ``settle_negative_words = 4001``. The negative start on the short channel ends at trim -63 on all four slicers with a residual of 14.9 mV at cph 60, and every slicer is flagged.

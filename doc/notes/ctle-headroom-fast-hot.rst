CTLE pair headroom at fast and hot
==================================

``benches/ctle_headroom.sp`` at the fast and hot crossing (ff, 1.14 V, 105 °C, bcs passives) puts the input device that conducts more into triode at 0.5 V of differential input. Its vds - vdsat is -69 mV at 0.5 V, against at least 30 mV. Enatrim architecture, Blocks and ports states the rule for the slow corners, where it holds (slow 48 mV, slow_cold 47 mV, slow_bcs 63 mV). The crossed-corner table judges it at every crossing, and this is the one crossing that misses.

Cause
-----

The pads sit at 0.77 V at every crossing, because rx_term sets them from the supply. At ff and 105 °C the pair's gate-source voltage is smallest, so its common source sits at 0.461 V, against 0.312 V at slow_cold. At 1.14 V the rsil loads leave the output common mode at 0.884 V, so the pair starts with only 0.42 V of vds at zero input, and the hot vdsat takes most of it. The tails have 124 mV to spare at the same point.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Output CM (V)
     - Source (V)
     - Pair at 0 V (mV)
     - Pair at 0.5 V (mV)
     - Tail worst (mV)
     - Output at 0.5 V (mV)
   * - slow_cold
     - 0.977
     - 0.312
     - 565
     - 216
     - 47
     - 291
   * - fast_hot
     - 0.884
     - 0.461
     - 262
     - -69
     - 124
     - 287
   * - slow_bcs
     - 0.933
     - 0.386
     - 397
     - 65
     - 63
     - 284
   * - fast_wcs
     - 1.013
     - 0.445
     - 456
     - 92
     - 150
     - 318

The static transfer at fast_hot is 118, 176, 234 and 288 mV of output at 0.2, 0.3, 0.4 and 0.5 V of input, so the last 0.1 V step gives 54 mV against 58 mV below it.

Status
------

Not mended. The pair needs its source lower at fast and hot, and the tail needs it higher at slow and cold, where it has 47 mV. A lower pad common mode at low supply or a pair with a higher threshold would move every corner's figures of the CTLE and of the lane, so it is not a small change to the schematic, and no attempt was simulated.

The figures come from ``make crossed-corners CROSSED_BENCHES=ctle_headroom``, schematic. The pair and source values at zero input come from the sweep that the deck writes (``ctle_headroom.txt`` in its run folder).

bias input headroom at the crossed corners
==========================================

The ibias input must sit at least 0.45 V below vdd at every corner, crossed ones included, so that a real PMOS source feeding it keeps its headroom (Enatrim architecture, Blocks and ports). ``benches/bias_dc.sp`` now prints the input voltage (``ibias_v``) and the headroom (``ibias_headroom_v``), and ``make crossed-corners`` judges the headroom.

The input node carries the diode of four reference units with a second stack of four above it as a level shift (bias mirror accuracy), so its voltage is two gate-source drops at 25 µA a unit. Both drops grow at low temperature and in the slow process, and the supply is lowest at the slow crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ibias input (V)
     - Headroom (V)
     - Result
   * - slow_cold
     - 1.000
     - 0.140
     - fail
   * - slow_bcs
     - 0.894
     - 0.246
     - fail
   * - fast_hot
     - 0.693
     - 0.447
     - fail
   * - fast_wcs
     - 0.802
     - 0.458
     - pass

The figures come from ``make crossed-corners`` on the schematic, and its rerun on the merged blocks gave the same four figures. The 140 mV at slow and cold is the finding recorded in the design review. fast_hot misses by 3 mV because its supply is 1.14 V. The locked corners were not rerun here.

The block was not changed. The rows stand open in signoff/pending until the bias is repaired, and the crossed runs must then be repeated with ``make crossed-corners CROSSED_BENCHES=bias_dc``.

clkbuf duty cycle at slow and cold
==================================

At the slow and cold crossing (ss, 1.14 V, -40 °C, wcs passives) clk_i had a duty cycle of 38.4 % and clk_ib fell 192 ps before clk_i rose, against 2 % and 20 ps. clk_q rose 120 degrees after clk_i. The three locked corners were within 0.2 % and 5 ps.

Cause
-----

The wcs poles and cold rppd leave the limiter inputs ip and in with ±143 mV about the trip point vt. At 1.14 V and -40 °C the first limiter inverter is barely on at vt, and its output (i1p) swings from 0.31 to 1.01 V instead of rail to rail, off centre to the high side. The second stage switches near half supply, so it saw i1p above its trip point for 939 ps of the 1.6 ns period, and its output was high for only 642 ps. Both chains are distorted the same way, so the high pulses of clk_i and clk_ib both shrink, which shows as the skew. The 1.3 µm NMOS of the second stage (clkbuf duty cycle and skew) balances the chain only where the first stage swings nearly to the rails.

Fix
---

Cross-coupled inverters now tie the complementary nodes of each chain pair at two levels, so that a rising edge and the falling edge on the other side are pulled to the same instant and both high times move towards half the period.

.. list-table::
   :header-rows: 1

   * - Devices
     - Nodes
     - PMOS / NMOS width (µm)
   * - M119 to M122
     - i2p, i2n
     - 1.5 / 0.75
   * - M123 to M126
     - i3p, i3n
     - 5 / 2.5
   * - M127 to M130
     - q2p, q2n
     - 1.5 / 0.75
   * - M131 to M134
     - q3p, q3n
     - 0.5 / 0.2

The first stage is left alone. A cross-coupled pair at i1p and i1n latched there and stopped both chains.

Attempts
--------

All attempts were run on the clock bench cut to 16 ns at slow and cold, reading the high time of clk_i and clk_ib (800 ps is 50 %).

.. list-table::
   :header-rows: 1

   * - Cross-coupled pairs
     - clk_i high (ps)
     - clk_ib high (ps)
   * - none
     - 615
     - 598
   * - i2 at 1 / 0.5
     - 741
     - 728
   * - i2 at 2 / 1
     - 773
     - 759
   * - i1 at 0.5 / 0.25
     - latched
     - latched
   * - i2 at 1 / 0.5, i3 at 3 / 1.5
     - 777
     - 764
   * - i2 at 1.5 / 0.75, i3 at 5 / 2.5 (kept)
     - 797
     - 784

Results
-------

From ``benches/clkbuf_phase.sp`` on the schematic, the crossing run by ``make crossed-corners`` and the locked corners by ``python3 -m enatrim.spice benches/clkbuf_phase.sp --corner NAME``.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical before
     - typical after
     - slow before
     - slow after
     - fast before
     - fast after
     - slow_cold before
     - slow_cold after
   * - clk_i duty (%)
     - 50.07
     - 50.16
     - 49.80
     - 50.23
     - 50.03
     - 50.09
     - 38.41
     - 49.82
   * - skew (ps)
     - 0.6
     - 2.0
     - -4.6
     - 2.2
     - 0.2
     - 1.1
     - -192.3
     - -9.2
   * - clk_i rise, 10-90 % (ps)
     - 55.5
     - 51.2
     - 80.9
     - 73.7
     - 38.7
     - 35.3
     - 79.9
     - 64.1
   * - clk_q after clk_i (deg)
     - 92.1
     - 98.6
     - 95.4
     - 105.9
     - 87.1
     - 92.3
     - 120.0
     - 131.9
   * - clk_cal duty at code 31 (%)
     - 51.5
     - 49.4
     - 40.4
     - 35.0
     - 43.1
     - 40.2
     -
     - 49.4
   * - supply power at code 0 (µW)
     - 874
     - 1051
     - 793
     - 951
     - 975
     - 1176
     -
     - 869

The locked figures before the change are those of the clkbuf first cut. The slow_cold figures before the change come from the same deck on the earlier netlist, whose clk_cal duty and power were not kept.

The duty cycle and skew now hold at the three locked corners and at slow_cold. The pairs cost power, because each one fights the inverter that drives its node until the other side has switched. The block draws 177 µW more at typical, 158 µW more at slow and 201 µW more at fast. With two clkmux at late code 0 the clock path takes about 1.58 mW at typical and cph 0, against its 1.4 mW line. clk_q moves by 6 to 10 degrees against clk_i, which the cph search absorbs. clk_cal loses 5 % more duty cycle at the slow corner at code 31, so the slicers evaluate for about 560 ps of the period during calibration there. The clk_i edges at the slow corner improve from 81 to 74 ps.

The calibration path was later rebuilt from the 45 degree node with a finer cph line (see the clkbuf cph step note), which removed the clk_q limiters and their pairs. The two data-clock pairs were kept on the new cell. ``python3 -m enatrim.spice benches/clkbuf_phase.sp --corner slow_cold`` then gives a clk_i duty of 49.86 %, a skew of -9.4 ps, cph steps of 6.7 to 10.1 ps and a clk_cal duty of 46.4 % at code 0 and 47.9 % at code 31. At typical the same deck gives 50.17 %, 2.0 ps and 5.5 to 7.7 ps. The slow and fast corners and the other crossings were not rerun on the merged cell.

The pairs at i2 and the full pair at i3 were removed with the differential first stage (note clkbuf data clocks from both inputs), and slow_cold gives a clk_i duty cycle of 55.4 % and a skew of 84.6 ps again.

clkmux first cut
================

Design
------

clk_data and clk_cal each enter a 1 µm NAND, gated by calb and cal, and a third NAND (ma, mb to y) recombines them. The third NAND has two 1 µm pull-down stacks with the inputs in opposite order, so the data and calibration paths see the same delay. A 2.8/7 µm predriver (NMOS/PMOS width) and an 11/27.5 µm driver give clk_s into about 80 fF of slicer and DAC clock gates with edges under 50 ps at typical.

clk_late comes from a second copy of the recombining NAND, driven from ma and mb in parallel with the clk_s path, so both start together. Its 1.5 µm pull-ups feed 6 kΩ rppd into the slow node x, and its 1 µm series pull-downs reset x within the low half of the clock. x carries switched cap_cmim units of about 3.7 fF (1, 2, 4 and 8 units for late0 to late3) to vss through 0.3 µm NMOS per unit, with a 0.3 µm PMOS that ties the plate of an unselected group to x. Because x is charged through a fixed resistance, the delay grows with the switched capacitance, and the step follows the RC spread of the kit. A 0.4/1 µm inverter senses x and a 1.5/3.75 µm inverter drives clk_late into about 30 fF. The rising edge of clk_late is delayed and its falling edge follows the clock, so its high time shrinks by the added delay.

Ports
-----

The subcircuit port order is ``clk_data clk_cal cal late0 late1 late2 late3 clk_s clk_late vdd vss``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk_data
     - in
     - clk_i (even phase) or clk_ib (odd phase)
   * - clk_cal
     - in
     - calibration clock from clkbuf
   * - cal
     - in
     - high selects clk_cal
   * - late0 to late3
     - in
     - delay code of clk_late, late3 is the MSB
   * - clk_s
     - out
     - clock of two slicers and their four DACs, high evaluates
   * - clk_late
     - out
     - clock of two pd flip-flop sets, rising edge delayed after clk_s
   * - vdd, vss
     - supply
     -

Testbench
---------

``benches/clkmux_delay.sp`` drives clk_data and clk_cal from 100 Ω with 50 ps edges, clk_cal a quarter period after clk_data. clk_s carries two 4 µm slicer tails, four 1 µm precharge PMOS, eight 1 µm DAC gates and 45 fF of wire. clk_late carries two pd and 24 fF of wire. The loads sit on their own supply. cal is low, then high for four periods, then low again while the late code steps from 0 to 15, one code every three periods. All crossings are taken at half supply and edges from 10 to 90 %. The late delay is clk_late rising after clk_s rising. Any failed measurement adds to meas_failed.

Results
-------

All figures are from the schematic netlist with the testbench above.

=========================================  =======  =======  =======
Figure                                     typical  slow     fast
=========================================  =======  =======  =======
clk_s after clk_data, rising (ps)          234.3    323.0    176.0
clk_s after clk_data, falling (ps)         226.5    310.4    167.4
clk_s after clk_cal, rising (ps)           233.7    322.1    175.6
clk_s after clk_cal, falling (ps)          227.5    311.4    168.2
cal path minus data path, rising (ps)      -0.6     -0.9     -0.4
clk_s duty (%)                             49.5     49.2     49.5
clk_s rise, 10-90 % (ps)                   48.9     67.3     36.3
clk_s fall, 10-90 % (ps)                   43.6     61.3     32.5
clk_late rise, 10-90 %, code 0 (ps)        92.3     130.5    66.2
clk_late fall, 10-90 %, code 0 (ps)        83.9     124.1    59.7
clk_late after clk_s, code 0 (ps)          88.4     113.9    70.2
clk_late after clk_s, code 15 (ps)         508.7    690.8    378.1
late step, smallest (ps)                   23.1     31.1     17.1
late step, largest (ps)                    33.5     45.8     24.7
supply power, code 0 (µW)                  266      240      296
supply power, code 15 (µW)                 301      259      336
meas_failed                                0        0        0
=========================================  =======  =======  =======

The late delay grows monotonically with the code at all three corners. Both clkmux instances are the same circuit, so the skew between the two DFE phases at the slicers is the clk_i to clk_ib skew of clkbuf plus the difference of their loads. The clk_s edges meet 50 ps at typical and fast but not at the slow corner (67 ps).

At the slow corner code 15 puts the rising edge of clk_late 691 ps after clk_s, about 110 ps before x is reset, so the range must not grow. The late delay at code 0 (88 ps at typical) lies a little above the 80 ps aimed at, because the plate ties add about 5 fF to x.

The figures come from the schematic with ``python3 -m enatrim.spice benches/clkmux_delay.sp --corner <corner> --rundir build/runs/clkmux_delay_<corner>``. One run takes about 100 s of CPU. The late delay was not compared with the slicer's decision time in this bench.

clkbuf first cut
================

Design
------

The clock pair enters through two RC poles per side, 800 Ω rppd into 400 fF cap_cmim and 1 kΩ into 100 fF, and 500 fF of AC coupling. The poles pass the 625 MHz fundamental and hold the harmonics of the square clock down, because the RC-CR stage keeps its branches exactly 90 degrees apart only for a sine. Behind the coupling capacitors the nodes ap and an are biased through 10 kΩ to vt, the output of a shorted replica of the first limiter inverter (about 10 µA), so every limiter input sits at its own trip point. The pads see the 800 Ω resistors first, and the front end up to the limiters is passive.

The RC-CR stage uses 10 kΩ rppd and 26 fF cap_cmim (corner at 625 MHz) on each side. The CR branch (ip, in) gives the data clocks and the RC branch (qp, qn) the 90 degree clocks. Both branch nodes carry the same limiter gate, so the gate capacitance moves both poles alike and leaves the 90 degrees in place. The branch amplitudes differ by up to ±20 % over the RC spread of the kit, which the limiters absorb.

Each branch side is limited by two inverters (NMOS/PMOS width 0.5/1 µm, then 1.3/2.5 µm). clk_i and clk_ib are driven by 4/10 µm and 12/30 µm inverters into about 150 fF each. The 1.3 µm NMOS of the second stage sets the duty cycle of the chain, see clkbuf duty cycle and skew. The 90 degree chains have the same first two stages and then two 0.3 µm long inverters, whose delay matches the 0 degree drivers without a dummy load. qsel picks clk_q or clk_qb in a NAND mux.

The cph line has eight cells. Each cell is a small sharpening inverter, a 0.7/1.75 µm driver and 10 kΩ rppd into a node that carries switched cap_cmim units of about 3.4 fF to vss. The sharpener restores a full-swing edge in every cell, so the cell delays add and no cell sees its neighbour's load. Every second cell has one more inverter, so the threshold errors of neighbouring sharpeners cancel in the duty cycle of clk_cal. Each unit group is switched to vss by 0.3 µm NMOS per unit, and a 0.3 µm PMOS ties its plate to the rc node while the group is off, so an unselected unit holds no charge from an earlier code. A cell carries at most four units to keep the time constant of its node well below half a period at the slow corner.

.. list-table::
   :header-rows: 1

   * - Code bit
     - Units
     - Cells
   * - cph0
     - 1
     - 1
   * - cph1
     - 2
     - 1
   * - cph2
     - 4
     - 2
   * - cph3
     - 8
     - 3 and 4
   * - cph4
     - 16
     - 5 to 8

The cph0 and cph1 units in cell 1 are 5 % smaller and the cph4 units 3 % larger than the others, because a unit weighs more in the lightly loaded cell 1 and the carry into cph4 otherwise came out short. A 2.4/6 µm inverter drives clk_cal into about 100 fF.

Ports
-----

The subcircuit port order is ``ckp ckn qsel cph0 cph1 cph2 cph3 cph4 clk_i clk_ib clk_cal vdd vss``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ckp, ckn
     - in
     - 625 MHz clock pair, rail to rail from 50 Ω per side
   * - qsel
     - in
     - low selects clk_q, high clk_qb as the calibration clock
   * - cph0 to cph4
     - in
     - delay code of clk_cal, cph4 is the MSB
   * - clk_i, clk_ib
     - out
     - data clocks, clk_i rising is the even sampling instant
   * - clk_cal
     - out
     - calibration clock to both clkmux cal inputs
   * - vdd, vss
     - supply
     -

Testbench
---------

``benches/clkbuf_phase.sp`` drives ckp and ckn from 50 Ω per side with 50 ps edges. Both sources start at half supply, so the coupling capacitors start at their steady-state charge. clk_i and clk_ib each drive one clkmux data input and clk_cal both clkmux cal inputs, with the clkmux instances on their own supply. The wire, the deserialiser and the divider clock pins (about 5 and 10 fF) are cap_cmim, about 150 fF per data clock and 100 fF on clk_cal in all, because the deserialiser and divider flip-flops would make the bench five times slower.

All crossings are taken at half supply. phase_q_deg is the delay of the rising clk_q (the 90 degree chain output, an internal node) after the rising clk_i, at cph = 0. duty_pct is the high time of clk_i, skew_ps is clk_ib falling minus clk_i rising, and rise and fall times are 10 to 90 %. From 16 ns the code steps from 0 to 31, one code every four periods. Each delay is taken from the clk_cal edge in the last period of its window back to the clk_q edge less than a period before it, and unwrapped over the codes, so every measured edge was launched under its own code. The window must exceed the longest delay of the line plus one period, 3.4 ns at the slow corner. qsel is then raised at code 0 and the shift of clk_cal is printed. Supply power is the mean over two periods at code 0 and at code 31. Any failed measurement adds to meas_failed.

Results
-------

All figures are from the schematic netlist with the testbench above, at code 0 and qsel = 0 unless stated.

====================================  =======  =======  =======
Figure                                typical  slow     fast
====================================  =======  =======  =======
phase_q_deg (clk_q after clk_i)       92.1     95.4     87.1
delay_q_ps                            409      424      387
duty_pct (clk_i)                      50.07    49.80    50.03
skew_ps (clk_ib fall - clk_i rise)    0.6      -4.6     0.2
clk_i rise, 10-90 % (ps)              55.5     80.9     38.7
clk_i fall, 10-90 % (ps)              53.3     79.1     37.8
cph step, smallest (ps)               31.2     28.3     23.2
cph step, largest (ps)                41.1     54.2     35.8
cph range, code 0 to 31 (ps)          1109     1442     837
clk_cal phase at code 0 (deg)         58.3     171.1    336.5
clk_cal duty at code 0 (%)            49.7     46.6     49.9
clk_cal duty at code 31 (%)           51.5     40.4     43.1
clk_cal shift with qsel = 1 (deg)     182.3    182.5    181.7
supply power at code 0 (µW)           874      793      975
supply power at code 31 (µW)          956      869      1063
meas_failed                           0        0        0
====================================  =======  =======  =======

The delay of clk_cal grows monotonically with cph at all three corners. The clk_cal phase at code 0 moves by about 195 degrees over the corners, because the line has about 1.5 ns of fixed delay at typical. The logic finds the calibration phase by stepping cph and qsel and does not rely on the code-0 phase.

The clk_i edges meet 60 ps at typical and fast, but not at the slow corner (81 ps). clk_cal loses up to 10 % of duty cycle at the slow corner at high codes, so the slicers evaluate for about 650 ps of the period during calibration there.

With two clkmux at late code 0 (266 µW each, see clkmux first cut) the clock path takes 1.41 mW at typical and cph = 0, slightly above its 1.4 mW line in the Enatrim architecture (Budgets), and by interpolation about 1.49 mW at mid codes (cph = 16, late code 8). Most of the clkbuf power goes into the data clock and clk_cal drivers and their loads.

The figures come from the schematic with ``python3 -m enatrim.spice benches/clkbuf_phase.sp --corner <corner> --rundir build/runs/clkbuf_phase_<corner>``. One run takes 280 to 340 s of CPU. Mismatch, supply noise and jitter were not simulated, and the deserialiser and divider were represented by their pin capacitance only.

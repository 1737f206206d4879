clkbuf first cut
================

Design
------

The clock pair enters through two RC poles per side, 800 Ω rppd into 400 fF cap_cmim and 1 kΩ into 100 fF, and 500 fF of AC coupling. The poles pass the 625 MHz fundamental and hold the harmonics of the square clock down, because the RC-CR stage keeps its branches exactly 90 degrees apart only for a sine. Behind the coupling capacitors the nodes ap and an are biased through 10 kΩ to vt, the output of a shorted replica of the first limiter inverter (about 10 µA), so every limiter input sits at its own trip point. The pads see the 800 Ω resistors first, and the front end up to the limiters is passive.

The RC-CR stage uses 10 kΩ rppd and 26 fF cap_cmim (corner at 625 MHz) on each side. The CR branch (ip, in) gives the data clocks. The calibration clock is taken from the stage's input nodes ap and an, which lie midway between the CR and RC branches, about 45 degrees after ip. The RC branch (qp, qn) drives nothing and is kept as the load that puts ap there. The branch amplitudes differ by up to ±20 % over the RC spread of the kit, which the limiters absorb.

Each data clock side is limited by two inverters (NMOS/PMOS width 0.5/1 µm, then 1.3/2.5 µm). clk_i and clk_ib are driven by 4/10 µm and 12/30 µm inverters into about 150 fF each. The 1.3 µm NMOS of the second stage sets the duty cycle of the chain, see clkbuf duty cycle and skew. ap and an are limited by the same two stages, and qsel picks one of them through a transmission gate (a2p at qsel = 0, a2n at qsel = 1).

The cph line has two cells. The first is a 2/5 µm inverter and 2 kΩ rppd into node d1, the second a 1.5/3.75 µm inverter driven from d1 and 0.9 kΩ into d2. Both nodes carry switched cap_cmim units of about 2.5 fF to vss. The drivers are large against the rppd, so that the step follows the kit's RC spread more than the MOS corners. Each unit group is switched to vss by 0.3 µm NMOS per unit, and a 0.3 µm PMOS ties its plate to the rc node while the group is off, so an unselected unit holds no charge from an earlier code. cph0 has one unit on d1, and every other bit has half of its units on d1 and half on d2. The two nodes carry opposite edges, so the trip-point errors of the inverters that read them cancel for every bit, and the qsel = 1 table stays half a period from the qsel = 0 table at every code. A 1.2/3 µm inverter reads d2 and a 5/12.5 µm inverter drives clk_cal into about 100 fF.

.. list-table::
   :header-rows: 1

   * - Code bit
     - Units on d1
     - Units on d2
     - Unit side (µm)
   * - cph0
     - 1
     - 0
     - 1.34
   * - cph1
     - 1
     - 1
     - 1.30
   * - cph2
     - 2
     - 2
     - 1.28
   * - cph3
     - 4
     - 4
     - 1.255
   * - cph4
     - 8
     - 8
     - 1.25

The unit sides were trimmed at the slow corner, where the steps are largest. A unit on a node that already carries other units weighs slightly more than one on its own, so cph0 is larger than the others and cph3 and cph4 are smaller. The data clock chains are not touched by the code, and clk_i moves by at most 0.4 ps between code 0 and code 31.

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
     - low selects the ap side, high the an side (half a period later) as the calibration clock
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

All crossings are taken at half supply. clk_i_after_ckp_ps is the rising clk_i after the rising ckp, duty_pct the high time of clk_i, skew_ps is clk_ib falling minus clk_i rising, and rise and fall times are 10 to 90 %. From 16 ns the code steps from 0 to 31 at qsel = 0 and then again at qsel = 1, one code every three periods. Each delay runs from a clk_i edge in the middle period of its window to the next clk_cal edge, so every measured edge was launched a whole period after the code change and lands inside the window. The delays are unwrapped over the codes. The qsel shift is the qsel = 1 delay less the qsel = 0 delay at the same code, and its error is the largest distance of that shift from 800 ps over the 32 codes. The clk_cal duty cycle is taken in the middle period of the code 0 and code 31 windows, so that the falling edge comes under the same code. Supply power is the mean over two periods at code 0 and at code 31. ``make clkbuf-phase`` runs the testbench at the three corners. Any failed measurement adds to meas_failed.

Results
-------

All figures are from the schematic netlist with the testbench above, at code 0 and qsel = 0 unless stated.

======================================  =======  =======  =======
Figure                                  typical  slow     fast
======================================  =======  =======  =======
clk_i after ckp (ps)                    549      787      380
duty_pct (clk_i)                        50.07    49.76    50.02
skew_ps (clk_ib fall - clk_i rise)      0.4      -5.4     0.0
clk_i rise, 10-90 % (ps)                55.8     81.1     38.8
clk_i fall, 10-90 % (ps)                53.4     79.1     37.9
clk_cal after clk_i at code 0 (ps)      319      345      292
clk_cal after clk_i at code 31 (ps)     519      621      434
cph step, smallest (ps)                 5.5      7.7      3.8
cph step, largest (ps)                  7.7      10.0     6.2
cph range, code 0 to 31 (ps)            199      276      142
qsel shift at code 0 (ps)               799.9    798.9    800.6
qsel shift at code 31 (ps)              802.5    803.8    801.9
qsel shift, largest error (ps)          2.6      3.8      1.9
clk_i shift, code 0 to 31 (ps)          0.2      0.4      0.0
clk_cal duty at code 0 (%)              49.6     49.0     49.9
clk_cal duty at code 31 (%)             50.5     50.3     50.6
supply power at code 0 (µW)             795      724      881
supply power at code 31 (µW)            857      784      945
meas_failed                             0        0        0
======================================  =======  =======  =======

The delay of clk_cal grows monotonically with cph at all three corners, and the largest step at the slow corner is 10.0 ps. The line covers the spread of the preamble crossing at typical and at the slow corner, but not on the short channel at the fast corner (see the clkbuf cph step note).

The clk_i edges meet 60 ps at typical and fast, but not at the slow corner (81 ps).

With two clkmux at late code 0 (266 µW each, see clkmux first cut) the clock path takes 1.33 mW at typical and cph = 0, within its 1.4 mW line in the Enatrim architecture (Budgets). At mid codes (cph = 16, late code 8) it takes about 1.40 mW by interpolation, with about 826 µW in clkbuf and 285 µW in each clkmux. Most of the clkbuf power goes into the data clock and clk_cal drivers and their loads.

``make clkbuf-phase`` writes its run folders to ``build/runs/clkbuf_phase_<corner>``. One run takes about 300 s of CPU. Mismatch, supply noise and jitter were not simulated, and the deserialiser and divider were represented by their pin capacitance only.

The cph line and the 45 degree limiters were later replaced by a phase interpolator with a six-bit code, and the
port order gained cph5 (see the clkbuf cph interpolator note).

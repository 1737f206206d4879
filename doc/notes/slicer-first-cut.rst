slicer, thdac and trimdac first cut
===================================

Design
------

The slicer is a StrongARM latch with an NMOS input pair (6 µm / 0.2 µm each). Each input device has its own clocked tail (4 µm / 0.13 µm), and a 300 Ω rppd resistor joins the two tail nodes. The resistor degenerates the pair differentially and leaves the common-mode path to vss unchanged, so the pair is not starved at the 0.70 V common mode of the slow corner. It lowers the pair's gm most where gm is highest, which narrows the spread of the DAC steps over the corners. The regenerative pair is 2 µm / 0.2 µm NMOS and PMOS, and four PMOS devices precharge the integrating nodes and the latch nodes to vdd while clk is low.

The integrating node on the inp side is thp. A current sunk at thp discharges it faster, as a higher inp does, so it lowers the threshold. trp and trn join thp and thn through 6 Ω rsil links, because a netlist cannot give one net two port names.

op and on are single inverters on the latch nodes, with a 2 µm NMOS and a 0.6 µm PMOS. They switch near 0.4 V. An undecided latch holds both latch nodes near 0.55 V, which leaves both outputs low, so a pd sees no rising edge from a decision that has not been made.

Both DACs use the same cell. Every bit has a code switch to each side (sump, sumn), a sign pair that connects the bit's mirror to the selected side, and a mirror from the nbias unit (sg13_lv_nmos w=1u l=1u, 5 µA). Two series units make the thdac LSB (2.5 µA), four make the trimdac LSB (1.25 µA), and parallel units make the higher bits. Two clocked NMOS switches join sump and sumn to the outputs only while clk is high, and two resets hold sump and sumn at vss while clk is low. Each DAC carries a 1 pF cap_cmim on nbias.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports as netlisted
   * - slicer
     - ``inp inn clk op on thp thn trp trn vdd vss``
   * - thdac
     - ``code0 code1 code2 code3 code4 sign clk nbias outp outn vdd vss``
   * - trimdac
     - ``code0 code1 code2 code3 code4 code5 sign clk nbias outp outn vdd vss``

With sign low a DAC sinks its current at outp, with sign high at outn. In the +h1 slicer the thdac outp goes to thn, so a positive code raises the threshold. The trimdac outp goes to trp, so a trim code with sign low lowers it.

Testbenches
-----------

Every bench drives inp and inn from 350 Ω per side at the corner's common mode (0.90 V typical, 0.70 V slow, 1.05 V fast) and the clock from 200 Ω with 50 ps edges (625 MHz, 800 ps high). Each output carries a dfemux input (two w=1u gates), a pd clock input (an inverter of 0.5 µm and 1 µm) and 5 fF of wire. The DAC reference is a diode-connected unit carrying 5 µA.

``benches/slicer_threshold.sp`` holds one +h1 slicer with its thdac and trimdac. For each code the threshold is found by a 12-step bisection of the differential input between -250 mV and +250 mV, each step a 3.2 ns run whose second decision is compared. It prints the shift of every case from the code-zero threshold, the mean steps (th_lsb_mv over codes -31 to +31, trim_lsb_mv over -63 to +63), the smaller of the two full-scale shifts as the range, the larger of the two single-code trim steps (trim_step1_mv), and the counts of steps where both outputs or neither passed 0.6 V.

``benches/slicer_resolve.sp`` finds the threshold the same way with both DACs at code zero, then applies the threshold plus and minus each overdrive. The decision time runs from clk at half supply to op or on at half supply, read from the samples of a 2 ps run, and the worse polarity is printed. It also prints the largest disturbance of the differential input (kickback), the supply power over one period at codes zero and at mid codes (threshold 16, trim 32), and the clock input capacitance.

Results
-------

Slicer, ``benches/slicer_resolve.sp``, schematic with junction areas:

==========================  =======  =====  =====
Figure                      typical  slow   fast
==========================  =======  =====  =====
input common mode (V)       0.90     0.70   1.05
decision, 1 mV (ps)         396      572    288
decision, 5 mV (ps)         324      466    238
decision, 20 mV (ps)        266      382    198
decision, 50 mV (ps)        230      330    172
decision, 100 mV (ps)       206      296    154
decision, 250 mV (ps)       180      260    136
kickback, peak (mV)         3.0      2.4    3.5
supply power, codes 0 (µW)  87.6     73.6   102.9
supply power, mid (µW)      88.4     75.0   103.6
clock input (fF)            44.7     41.8   47.5
==========================  =======  =====  =====

The slow-corner decision time at 20 mV is 382 ps against the slicer's 560 ps share of the timing budget (Enatrim architecture, Budgets). Four slicers with their DACs draw about 0.35 mW at typical against the 1.5 mW line. The clock input is charged by the clkmux and falls under its budget.

Threshold and trim, ``benches/slicer_threshold.sp``, shifts from the code-zero threshold:

==========================  =======  ======  ======
Figure (mV)                 typical  slow    fast
==========================  =======  ======  ======
offset at code zero         0.06     0.06    -0.06
threshold +16               101.7    110.4   101.1
threshold +31               131.6    147.8   128.4
threshold -16               -104.7   -112.8  -104.0
threshold -31               -139.4   -154.9  -135.9
th_lsb_mv (mean)            4.37     4.88    4.26
th_range_mv                 131.6    147.8   128.4
trim +1                     -12.1    -11.5   -12.7
trim -1                     12.0     11.4    12.8
trim +63                    -133.3   -149.5  -129.8
trim -63                    140.7    156.4   137.5
trim_lsb_mv (mean)          2.17     2.43    2.12
trim_step1_mv               12.1     11.5    12.8
trim_range_mv               133.3    149.5   129.8
undecided bisection steps   2        12      0
==========================  =======  ======  ======

No step had both outputs above 0.6 V.

The ranges and the mean steps meet the trim range (at least ±80 mV at the weakest corner) and the mean trim step meets the 2.5 mV limit at the strongest corner. The transfer is not linear. The first trim step is about 12 mV at every corner, five times the mean step, and threshold code 16 lands 7 mean LSB above a straight line. The cause is the charge each enabled bit takes from the integrating node at the clock edge, described in the note thdac clock gating. The trim DAC does not meet the 2.5 mV step limit near code zero, so it cannot reach the 10 mV offset after trim yet. Monotonicity has been checked at the listed codes only.

CTLE and four slicers
---------------------

``benches/ctle_slicer_timing.sp`` drives the CTLE (boost code 2) from 50 Ω per side with 64 bits of PRBS7 at 800 ps, 100 mV differential peak open circuit around 0.8 V, and loads it with 16 fF of wire per side and four slicers with their DACs. The bias block sets both references from its 100 µA source. Two slicers run on each phase clock, the +h1 slicer with threshold code 8 on thn and the -h1 slicer with code 8 on thp. The deck holds 415 MOS devices and simulates 52 ns (65 UI) at typical.

================  ==========  ================  ==============  ==========
Maximum step      Timepoints  Mean step (ps)    CPU time (s)    CPU s/UI
================  ==========  ================  ==============  ==========
5 ps              10933       4.76              138.8           2.14
10 ps             5760        9.03              83.8            1.29
================  ==========  ================  ==============  ==========

Every slicer made one decision per clock (33 on the even phase, 32 on the odd phase), and both runs gave the same decisions. CPU time is the analysis time reported by ngspice on one thread.

Not run
-------

No mismatch run has been made on these sizes. An 8-seed typical run of an earlier sizing (input pair 4 µm / 0.15 µm, 800 Ω degeneration) gave a standard deviation of about 17 mV, with the pair and the regenerative pair contributing about equally. The thresholds were taken on the second decision after start and do not include any slow drift of nbias over many cycles.

The figures come from the schematic with ``python3 -m enatrim.spice BENCH --corner <corner> --rundir build/runs/<folder>``, where BENCH is ``benches/slicer_threshold.sp`` and ``benches/slicer_resolve.sp`` at the three corners and ``benches/ctle_slicer_timing.sp`` at typical. The two timing runs differ only in the maximum step of the ``tran`` line, so one of them used a copy of the testbench with that line changed.

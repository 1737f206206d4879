clkbuf data clocks from both inputs
===================================

Cause
-----

clk_i was built from ckp alone and clk_ib from ckn alone, each through a chain of inverters that
began with a small self-biased inverter (0.5/1 µm at 0.13 µm) on the CR branch output. The
trip point of that inverter varies by about 8 mV with mismatch, against a slope of about
0.76 V/ns at ip, and the two chains vary independently, so the rising edges of clk_i and clk_ib
drift apart. Any skew between ckp and ckn also reached the spacing unchanged. On the schematic
as it was, two mismatch seeds of the clkbuf phase bench at typical gave an even-to-odd spacing
error of 59.0 and -28.9 ps and a clk_i duty cycle of 53.5 and 48.7 %, against 20 ps and 2 % at
3 sigma.

Design
------

The two first-stage inverters are replaced by a differential stage of two self-biased
complementary amplifiers. Each amplifier has an output inverter on one input and a bias
inverter of the same size on the other input. The two inverters share a PMOS and an NMOS tail,
and the bias inverter's output drives both tail gates, so the output moves with the difference
between ip and in and swings from rail to rail around its own trip point. i1p comes from the
amplifier whose output inverter takes ip (bias inverter on in), and i1n from the one with the
inputs swapped. Every edge of clk_i and clk_ib is therefore set by the crossing of ip and in,
and skew between the inputs moves both clocks together. The inputs stay biased at vt through
the CR branch resistors, which suits the amplifiers' common-mode range.

.. list-table::
   :header-rows: 1

   * - Devices
     - Function
     - PMOS / NMOS (W/L, µm)
   * - M63, M64 and M69, M70
     - output inverters (ip to i1p, in to i1n)
     - 3/0.2 and 1.5/0.3
   * - M65, M66 and M71, M72
     - bias inverters (in, ip)
     - 3/0.2 and 1.5/0.3
   * - M67, M68 and M73, M74
     - tails
     - 6/0.13 and 3/0.13
   * - M6, M16
     - second stage NMOS, sets the chain duty cycle
     - 2.1/0.13 (was 1.3)
   * - M123 to M126
     - cross-coupled inverters at i3p, i3n
     - 2.5/0.13 and 1.25/0.13
   * - C5, C10 and R5, R10
     - CR branch
     - 52 fF and 7 kΩ (were 26 fF and 10 kΩ)

The input devices have about 0.6 µm² (PMOS) and 0.45 µm² (NMOS) of gate, against 0.13 and
0.065 µm² in the old first inverter. Their gates and the Miller capacitance of the output
inverters load ip, and behind the old 26 fF and 10 kΩ branch the swing at ip fell from ±151 mV
to ±90 mV at typical. C5 and C10 are now 52 fF so that the gates take less of the swing (±129 mV
at ip, ±280 mV at ap against ±294 mV before), and R5 and R10 are 7 kΩ so that ip keeps about
the same phase against ap as before. clk_cal therefore stays where it was against clk_i (271 ps
after it at code 0 at typical, against 274 ps before).

The cross-coupled pairs at i2 (1.5/0.75 µm) and i3 (5/2.5 µm) that held the duty cycle at slow
and cold (note clkbuf duty cycle at slow and cold) are removed. With the differential stage they
widened the spacing spread (7.9 ps sigma with them, 4.3 ps without, on seeds 1 to 10) and added
about 55 ps of delay. A quarter-size pair at i3 is kept, because it ties each clk_i edge to the
opposite clk_ib edge and narrows the duty cycle spread by about a third. The block draws 872 µW
at typical and code 0, against 929 µW before.

Results
-------

The clkbuf phase bench had stopped running when the clkmux gained its three fine late bits,
because its two clkmux loads still had four late pins ("Too few parameters for subcircuit type
clkmux"). The loads now tie all seven late bits low. The bench also prints the spacing error
(clk_ib rise after clk_i rise, less half a period) and the clk_ib duty cycle.

The figures come from ``make clkbuf-phase`` on the schematic, without mismatch. The figures
before the change come from the same bench on the previous schematic, at typical only.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical before
     - typical
     - slow
     - fast
   * - clk_i after ckp (ps)
     - 593.8
     - 612.7
     - 841.1
     - 442.9
   * - clk_i duty (%)
     - 50.17
     - 50.26
     - 49.70
     - 50.24
   * - clk_ib duty (%)
     - 50.09
     - 50.14
     - 49.52
     - 50.18
   * - spacing error, clk_ib rise after clk_i rise less 800 ps (ps)
     - 0.7
     - 1.0
     - 1.5
     - 0.6
   * - skew, clk_ib fall after clk_i rise (ps)
     - 2.0
     - 3.2
     - -6.3
     - 3.3
   * - clk_i rise / fall, 10-90 % (ps)
     - 50.9 / 50.8
     - 53.1 / 51.2
     - 75.8 / 76.5
     - 37.3 / 36.4
   * - clk_cal after clk_i at code 0 / 31 (ps)
     - 273.9 / 473.3
     - 270.9 / 470.0
     - 308.6 / 584.5
     - 243.4 / 385.4
   * - cph step, smallest / largest (ps)
     - 5.5 / 7.7
     - 5.4 / 7.7
     - 7.7 / 10.0
     - 3.8 / 6.2
   * - cph range (ps)
     - 199.4
     - 199.1
     - 276.0
     - 142.0
   * - qsel shift, largest error from 800 ps (ps)
     - 2.6
     - 2.5
     - 3.7
     - 1.9
   * - clk_cal duty at code 0 / 31 (%)
     - 49.6 / 50.5
     - 49.4 / 50.3
     - 48.9 / 50.2
     - 49.7 / 50.3
   * - supply power at code 0 / 31 (µW)
     - 929 / 991
     - 872 / 934
     - 787 / 847
     - 987 / 1052

Mismatch
--------

``make clkbuf-mismatch`` runs the clkbuf phase bench at typical with the kit's MOS mismatch
for seeds 1 to 10 and writes ``doc/tables/clkbuf-mismatch.rst``. Over those seeds the spacing
error is 1.2 ± 13.0 ps at 3 sigma (-11.8 to 14.2 ps), the clk_i duty cycle 49.2 to 51.3 % and
the clk_ib duty cycle 48.5 to 51.5 %, all within 20 ps and 2 %. Every sample kept the cph
figures of the bench (meas_failed 0).

Ten seeds give a loose estimate of sigma. The same netlist over seeds 1 to 40, with the bench cut
at 20 ns, gave a spacing sigma of 8.0 ps and a mean of 2.5 ps, so -21.6 to 26.6 ps at 3 sigma,
with the largest sample at 20.4 ps. The duty cycles stay within 48.4 to 51.7 % at 3 sigma over
the 40 seeds. The spacing limit is therefore met on the ten seeds of the make target but not on
the wider sample. Larger input devices behind a lower-impedance CR branch narrow it further
(6.9 ps sigma with the last attempt below), but not yet to 20 ps at 3 sigma.

The previous schematic over the same 40 seeds gave a spacing sigma of 27.4 ps (-82.8 to
81.7 ps at 3 sigma) and a duty cycle sigma of 1.6 to 1.7 % (45.1 to 55.4 % at 3 sigma), so the
differential stage narrows the spacing spread about 3.4 times and the duty cycle spread about
3.4 times.

At the slow and cold crossing (``python3 -m enatrim.spice benches/clkbuf_phase.sp --corner
slow_cold``) the duty cycle is 55.4 % (clk_i) and 55.2 % (clk_ib), and clk_ib falls 84.6 ps after
clk_i rises, against 49.9 % and -9.4 ps with the removed pairs. The spacing error there is
2.0 ps. The output inverter of the differential stage pulls i1p up only to 0.81 V at 1.14 V and
-40 °C, so the second stage sees an off-centre swing again. Putting back a pair at i2 (1/0.5 µm)
and the full pair at i3 (5/2.5 µm) brought the duty cycle to 51.7 % and the skew to 25.6 ps
there, but moved clk_cal 26 ps closer to clk_i and raised the power to 942 µW at typical. Wider
PMOS inputs (4 or 5 µm) or PMOS tails (8 or 10 µm) left it at 54.6 to 54.9 % and pulled the
typical duty cycle down to 48.8 to 49.6 %. None of these is in the schematic.

Attempts
--------

The attempts were run on prototype netlists at typical with seeds 1 to 10 (1 to 40 where
stated), each run cut at 20 or 25 ns (the data clock figures are taken at 12.8 ns), and are not
kept. The delay is that of the run without mismatch.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Spacing sigma (ps)
     - clk_i / clk_ib duty sigma (%)
     - clk_i after ckp (ps)
     - Result
   * - PMOS pair (4/0.3 µm) with rppd loads, inputs biased at 0.23 V
     - seeds 1 and 2: -75.4 and -27.1 ps
     -
     - 855
     - i1p swung from 0.13 to 0.57 V, below the next trip point
   * - the same with 6/0.2 µm, more tail current and 24 kΩ loads
     -
     -
     -
     - i1p swung ±0.18 V about 0.62 V, gain below one at 625 MHz, chain stopped
   * - self-biased amplifiers, 2/0.13 and 1/0.2 µm, pairs at i2 and i3 kept
     - 12.6
     - 0.77 / 0.76
     - 604
     - spread too wide
   * - 3/0.2 and 1.5/0.3 µm, C5 52 fF, pairs kept
     - 7.9
     - 0.47 / 0.46
     - 662
     - the first stage alone gave 7.4 ps, the rest of the chain 3.7 ps
   * - the same without the pairs
     - 4.3
     - 0.53 / 0.65
     - 607
     - clk_i duty 51.8 % without mismatch
   * - M6, M16 at 2.1 µm
     - 4.5
     - 0.52 / 0.66
     - 627
     - clk_cal 254 ps after clk_i at code 0, 20 ps early
   * - R5, R10 at 7 kΩ
     - 4.7
     - 0.55 / 0.70
     - 603
     - clk_ib duty 47.9 to 52.1 % at 3 sigma
   * - NMOS inputs 2/0.3 µm, or PMOS 4/0.2 and NMOS 2/0.3 µm, or NMOS 1/0.45 µm
     - 4.6, 5.5, 5.7
     - 0.53 to 0.57 / 0.66 to 0.75
     - 601, 601, 649
     - no gain
   * - cross-coupled pair at i3, 5/2.5 µm
     - 4.3
     - 0.25 / 0.38
     - 623
     - clk_cal 261 ps after clk_i at code 0
   * - cross-coupled pair at i3, 2.5/1.25 µm (kept)
     - 4.3
     - 0.35 / 0.49
     - 613
     - 8.0 ps of spacing sigma over seeds 1 to 40
   * - C5, C10 78 fF and R5, R10 4.9 kΩ, seeds 1 to 40
     - 7.4
     - 0.45 / 0.47
     - 602
     - -19.9 to 24.6 ps at 3 sigma, 54.5 % duty cycle at slow_cold
   * - the same with inputs of 4/0.2 µm (PMOS) and 2.5/0.3 µm (NMOS), seeds 1 to 40
     - 6.9
     - 0.40 / 0.43
     - 596
     - -18.2 to 23.0 ps at 3 sigma, 884 µW at typical

Caveats
-------

The header of a mismatch sample takes the kit's mismatch section for the MOS devices only, so
the rppd and cap_cmim devices are matched exactly in these runs. With the kit's resistor and
capacitor mismatch sections added to the header by hand (seeds 1 to 10, bench cut at 25 ns, not
in the repository), the spacing error came to 5.4 ± 23.1 ps at 3 sigma and the duty cycles
stayed within 49.1 to 52.1 % (clk_i) and 48.5 to 51.3 % (clk_ib). The slow and fast corners and
slow_cold were run without mismatch, and the other crossed corners were not run.

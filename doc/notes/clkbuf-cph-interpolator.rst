clkbuf cph interpolator
=======================

Cause
-----

The two-cell RC line placed clk_cal with a step that followed the RC corner of the kit (3.8 ps at fast to
10.0 ps at slow), and its 142 to 276 ps range did not reach the short channel's preamble crossing at the fast
corner. In the CI run with the drawn core the long channel at fast lost its crossing too (67.4 mV at cph 31),
so the offset step flagged all four slicers there. The crossings lie 337 to 662 ps after clk_i over the
corners, channels and boost codes (clkbuf cph step note), so the calibration phase needs about 400 ps of
range at every corner with a largest step of about 8 ps, which five bits of any line cannot give.

Design
------

clk_cal now comes from a current-mode phase interpolator between the polyphase outputs, and cph has six bits.
Three nmos pairs (2 µm by 0.13 µm) share two 6 kΩ rppd loads (outp, outn). Two pairs take ip and in, one with
its drains swapped, and the third takes qp and qn. The pair gates see the polyphase nodes through 13 fF
cap_cmim and are biased at vb, about 0.7 vdd from an rhigh divider, through 100 kΩ rhigh, which keeps the
tail nodes at 0.23 to 0.3 V at the slow corner. Each gate loads its polyphase node by about 3 fF.

The tails are fed from unit sources of about 0.8 µA (nmos 0.5 µm by 0.5 µm, mirrored from 16 units at nb,
which a 54 kΩ rhigh feeds from vdd). The qp pair has 56 units of its own. A steering DAC of 63 units moves
2^k units of bit k from the ip pair's tail (ta) to the swapped pair's tail (tb), so the interpolator sums
(63 - 2 cph) times ip against 56 times qp, and its phase runs from about 38 to about 135 degrees after ip.
The step is set by ratios of unit currents and by the polyphase phases, so it follows the RC corner only
through the angle between ip and qp. A fixed qp weight of 63 units gave steps of up to 8.2 ps in the
middle of the range on a phasor sum, and 56 units widen the range by about 30 ps for the same middle step.

outp and outn are coupled through 50 fF cap_cmim into xp and xn, which 40 kΩ rhigh hold at vt, and a copy of
the data clocks' differential first stage (m63 to m74) and second inverters (as m5 and m6) limits them to
c2p and c2n. The chain behind the interpolator is that of the data clocks, so clk_cal moves with clk_i over
the corners. qsel picks c2p or c2n through the existing transmission gates, which is an exact half-period
swap, and b1 and the 12.5/5 µm driver follow as before. The RC line, its sharpeners and the 45 degree limiters
are removed.

.. list-table::
   :header-rows: 1

   * - Code bit
     - Units moved from ta to tb
   * - cph0
     - 1
   * - cph1
     - 2
   * - cph2
     - 4
   * - cph3
     - 8
   * - cph4
     - 16
   * - cph5
     - 32

The subcircuit port order is ``ckp ckn qsel cph0 cph1 cph2 cph3 cph4 cph5 clk_i clk_ib clk_cal vdd vss``.
The lane, the benches and the link model's clock deck follow it.

Testbench
---------

``benches/clkbuf_phase.sp`` steps cph from 0 to 63 at qsel = 0 and then from 63 down to 0 at qsel = 1, one code
every four periods from 40 ns. The code for qsel = 1 is the complement of a binary count, formed in the bench
from the count and qsel, so the code never jumps across the range. A jump from 63 to 0 moved clk_cal by 17 ps
too little in the window after it at the slow corner (303 against 320 ps), and the clock's start and the long
carries (31 to 32) leave smaller errors of the same kind. Each delay runs from a clk_i edge in the third period of
its window to the next clk_cal edge. ``cph_step_max_qsel1_ps`` and ``cph_step_min_qsel1_ps`` are the steps of the
downward sweep, and the qsel shift is compared with 800 ps at every code.

Results
-------

From ``make clkbuf-phase`` (schematic). clk_cal is taken at the clkbuf output, before the clkmux cal path.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - clk_cal after clk_i at code 0 (ps)
     - 320.2
     - 320.0
     - 283.9
   * - clk_cal after clk_i at code 63 (ps)
     - 709.0
     - 718.1
     - 660.3
   * - cph range (ps)
     - 388.8
     - 398.1
     - 376.4
   * - step at qsel = 0, smallest to largest (ps)
     - 2.7 to 9.8
     - 1.5 to 8.7
     - 2.4 to 8.9
   * - step at qsel = 1, smallest to largest (ps)
     - 3.7 to 7.5
     - 3.8 to 9.1
     - 4.2 to 7.9
   * - qsel shift, largest error from 800 ps (ps)
     - 6.3
     - 6.2
     - 5.2
   * - clk_cal duty at code 0 / 63 (%)
     - 49.8 / 50.4
     - 51.8 / 55.1
     - 49.9 / 49.5
   * - clkbuf supply power at code 0 (µW)
     - 1009
     - 885
     - 1201
   * - CPU time of the run (s)
     - 350
     - 353
     - 499

The delay rises with the code at every corner. The largest steps at qsel = 0 are those of codes 1 to 2 (start of
the run) and 32 to 33 (after the long carry), where the downward sweep gives 6.5 and 6.7 ps (typical) and
5.2 and 7.2 ps (slow). The largest step at qsel = 1 at the slow corner (9.1 ps, codes 30 to 31) is again the
window after the carry from 32 to 31, with 3.8 ps beside it. Leaving out the steps next to a code reached
through a carry of three or more bits, the step is at most 7.1 ps at typical, 8.1 ps at slow and 7.8 ps at fast
in both sweeps. At one code the step differs between the corners by at most about 1.3 times, against 1.9 times
for the RC line, because only the angle between ip and qp and the saturation of the pairs follow the corner.
In operation a code holds for about 25 word clocks, far longer than these transients.

The data clocks moved as follows, from the same testbench on the previous schematic (a run cut to 16 ns) and on
this one.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical before
     - typical after
     - slow before
     - slow after
     - fast before
     - fast after
   * - clk_i after ckp (ps)
     - 612.8
     - 619.1
     - 841.2
     - 850.5
     - 443.1
     - 448.0
   * - duty_pct (clk_i)
     - 50.26
     - 50.33
     - 49.70
     - 49.80
     - 50.24
     - 50.26
   * - clk_ib duty (%)
     - 50.15
     - 50.22
     - 49.52
     - 49.63
     - 50.18
     - 50.20
   * - spacing error (ps)
     - 0.99
     - 0.96
     - 1.50
     - 1.48
     - 0.55
     - 0.54
   * - skew_ps
     - 3.21
     - 4.32
     - -6.25
     - -4.66
     - 3.30
     - 3.62

The interpolator's gates load ip and in equally, so the spacing and duty cycles hold, and clk_i comes 5 to 9 ps
later. The skew moved by 1.1 ps at typical. The mismatch testbench (``make clkbuf-mismatch``) was not run.

The clkbuf draws 137 µW more than the 872 µW of the previous schematic at typical and code 0. Most of it is the
interpolator's 100 µA and the static current of the copied differential stage, less the removed RC line and
45 degree limiters. With two clkmux at late code 0 the clock path takes about 1.55 mW at typical, against its
1.4 mW line.

Link model
----------

The model's clock deck measures every cph code at qsel 0 and five codes at qsel 1 through the clkmux cal path
(see the link model document). Its three-period windows first read the code after a long carry too early. At
the slow corner the table stepped by -2.0 and then 16.1 ps around the carry from 32 to 31, and code 63 at
qsel 1, read in the second window, put the qsel 1 shift 10.3 ps off at the top. Codes reached through a carry
of three or more bits now get one or two more windows, code 63 holds for four windows first, and qsel 1 is
read every 16 codes. The deck then has 94 windows and costs about 510 CPU seconds at typical, against about
420 for the 67 windows of the first version.

From ``make link-parameters`` (typical) and ``make model CORNER=slow`` and ``CORNER=fast``, model, with the
parameter set of each corner. The residue is the best over the cph codes at the qsel that the logic picks,
for the channel's trained boost code and, in brackets, the worst of the four boost codes. The settle figures are
the worse channel's, from +40 and -40 mV on every slicer.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - short channel, trained boost code
     - 2
     - 1
     - 3
   * - short channel, best residue (mV, cph)
     - 8.2 (30)
     - 17.0 (33)
     - 2.0 (60)
   * - short channel, best residue at boost 2, used for calibration (mV, cph)
     - 8.2 (30)
     - 17.7 (35)
     - 16.8 (59)
   * - short channel, worst boost code (mV)
     - 19.3
     - 19.1
     - 50.7 (boost 0, cph 63)
   * - long channel, best residue (mV, cph)
     - 2.3 (11)
     - 5.2 (12)
     - 0.8 (31)
   * - long channel, worst boost code (mV)
     - 4.9
     - 5.2
     - 2.1
   * - largest step of the cph table (ps)
     - 7.4
     - 8.4
     - 8.7
   * - change of the qsel 1 shift over the codes (ps)
     - 1.9
     - 3.5
     - 0.8
   * - settle_positive_words
     - 1600
     - 1978
     - 2132
   * - settle_negative_words
     - 1600
     - 1908
     - 4001
   * - CPU time of the bench (s)
     - 551
     - 546
     - 1181

Every residue at the calibration boost code is within 30 mV at the three corners on both channels. At the fast
corner the short channel's crossing lies near the top of the range (cph 59 of 63), and boost 0 no longer reaches
it. The typical and slow runs took their block decks other than the clock deck from the deck cache of an
earlier run of the same netlists, and ran on one worker.

At the fast corner the -40 mV start on the short channel flags all four slicers at trim -63 with 14.3 mV left,
so settle_negative_words is 4001. The logic chose cph 60, where the residue is 18.7 mV, and the model's trim
DAC at fast moves the offset by only 53.1 and 54.3 mV at codes +63 and -63 (98 to 100 mV at typical), so
40 mV of offset and 18.7 mV of residue do not fit. The residue meets its 30 mV, and the failure lies with the trim
range at fast, which the architecture puts at 80 mV or more. The positive start converges there (trims 47,
3.0 mV left) and the long channel converges from both starts.

Attempts
--------

The attempts were swept at selected codes with exploratory decks around the schematic of the time (the bench's
clock, clkmux loads and wire, three-period windows), which are not in the repository. clk_cal is given after
clk_i at the clkbuf output.

.. list-table::
   :header-rows: 1

   * - Version
     - typical (ps)
     - slow (ps)
     - fast (ps)
     - Seen
   * - qp weight 63, 4 kΩ loads, gates through 300 kΩ, outputs through 100 kΩ, unit sources 0.5 by 1 µm
     - 375 to 728 (codes 1 to 63)
     - 335 to 725
     - 339 to 673
     - range too late for the slow corner
   * - qp weight 56, outputs through 40 kΩ
     - 361 to 734
     - 314 to 726
     - 324 to 687
     - at slow code 32 read 492 ps early in a run and 526 ps later
   * - reference of 16 units at 13 µA, unit sources 0.5 by 0.5 µm
     - 363 to 552 (codes 0 to 33)
     - 316 to 530
     -
     - the same drift, so nb was not its cause; xp swung only 72 mV at slow
   * - 6 kΩ loads, gates through 100 kΩ, the copied first stage at half size
     -
     - no clk_cal at most codes
     - 301 to 480 (codes 0 to 33)
     - the half-size stage did not switch at slow
   * - the copied first stage at full size (kept)
     - 320 to 528 (codes 0 to 33)
     - 316 to 519
     -
     - drift at code 32 down to 10 ps (slow) and 3 ps (typical)
   * - outputs through 15 kΩ
     -
     - 306 to 695
     - 267 to 637
     - settles within two windows after a jump from 63 to 0, but the range moved about 20 ps earlier and no
       longer reaches 640 ps at fast, so not kept
   * - two units held on each of ta and tb
     -
     - no change after a jump from 63 to 0
     -
     - not kept

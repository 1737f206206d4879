clkbuf cph step
===============

Cause
-----

The link model at typical found no cph code with a residue of at most 30 mV on the short
channel (143.6 mV at best). After the short channel the 1100 preamble crosses zero at
6.1 mV/ps at typical and up to 8.8 mV/ps at the slow corner, so clk_cal must come within
about 4 ps of the crossing, which takes a cph step of about 10 ps or less. The eight-cell
line of the first cut stepped by 29 to 47 ps at typical and by up to 84.5 ps at the slow
corner. It also had about 1.5 ns of fixed delay, and at the slow corner its code 31 (3.4 ns)
left the three-period windows of the model's clock deck, which stopped the model there
("clk_cal has 0 edges in the last period at qsel 0 cph 31").

Range needed
------------

The crossing lies about half a UI from the data clock, so the line has to cover the spread
of that crossing, not a whole UI. The table gives the crossing after the rising clk_i for
the preamble alignment that selects qsel 0, from the model's pulses at each corner, every
boost code at its own sampling phase. The other alignment crosses 800 ps later and selects
qsel 1.

=======  =======  ========  ========  ========  ========  ==========
Corner   Channel  Boost 0   Boost 1   Boost 2   Boost 3   Best boost
=======  =======  ========  ========  ========  ========  ==========
typical  long     368       365       420       409       3
typical  short    662       626       490       522       2
slow     long     362       365       337       358       3
slow     short    652       485       355       386       1
fast     long     397       346       407       405       3
fast     short    662       642       641       627       2
=======  =======  ========  ========  ========  ========  ==========

Over every corner, channel and boost code the crossing spreads from 337 to 662 ps (325 ps).
At the best boost codes it spreads from 358 to 641 ps, and within one corner the two
channels' best-boost crossings need 81 ps (typical), 127 ps (slow) and 236 ps (fast). The
clock path adds its own spread, because clk_cal at code 0 moves from 292 ps (fast) to
345 ps (slow) after clk_i. The clkmux cal path is also 6 to 12 ps slower than its data path,
which neither the model nor the residue testbench includes. A line that reaches the
best-boost crossing at every corner on both channels must therefore run from below 350 ps
at the slow corner to beyond 650 ps at the fast corner.

Fix
---

The first cut took clk_cal behind clk_q, which already rises about 406 ps after clk_i at
typical, so any line behind it starts after most crossings. clk_cal is now taken from ap and
an, the input nodes of the RC-CR stage, which lie about 45 degrees after ip. Each is limited
by the same two stages as the data clock chains, qsel picks one through a transmission gate,
and the line has two rc cells (2 kΩ and 0.9 kΩ rppd with cap_cmim units of about 2.5 fF)
with a two-stage clk_cal driver. The two rc nodes carry opposite edges and every bit but cph0
is split evenly between them, so the qsel = 1 table stays within 4 ps of half a period from
the qsel = 0 table at every code. The unit sides were trimmed at the slow corner, where the
steps are largest. The clkbuf first cut describes the circuit and gives its figures.

Results
-------

From ``make clkbuf-phase`` (schematic, ``benches/clkbuf_phase.sp``):

==============================================  =======  =======  =======
Figure                                          typical  slow     fast
==============================================  =======  =======  =======
clk_cal after clk_i at code 0 (ps)              319      345      292
clk_cal after clk_i at code 31 (ps)             519      621      434
cph step, smallest (ps)                         5.5      7.7      3.8
cph step, largest (ps)                          7.7      10.0     6.2
cph range (ps)                                  199      276      142
qsel shift, largest error from 800 ps (ps)      2.6      3.8      1.9
clk_i shift from code 0 to 31 (ps)              0.2      0.4      0.0
clkbuf supply power at code 0 / 31 (µW)         795/857  724/784  881/945
==============================================  =======  =======  =======

The delay grows monotonically with the code at every corner. At typical the line covers the
best-boost crossings of both channels and every long-channel crossing. At the slow corner it
covers the best-boost crossings (358 and 485 ps) but not boost 2 on the long channel
(337 ps). At the fast corner it covers the long channel and none of the short channel's
crossings (627 to 662 ps), so a code within 30 mV is not assured there.

The limiter gate that moved from qp to ap delays clk_i by about 6 ps against ckp at typical
(clk_s after ckp 768.7 ps in the model against 762.5 ps before), so the model's lane clock
delays are now 611 ps (short) and 651 ps (long) instead of 618 and 658 ps.

The best residue at clk_cal, from the model at each channel's best boost code and from the
preamble residue testbench (clk_i at the pulse centre):

=======  ===========================  ==================  ==================
Corner   Source                       Short (mV, cph)     Long (mV, cph)
=======  ===========================  ==================  ==================
typical  model                        18.4 (28)           9.2 (16)
slow     model                        18.0 (17)           12.7 (3)
fast     model                        287.5 (31)          0.8 (26)
typical  residue testbench            7.6 (qsel 0, 14)    2.3 (qsel 0, 13)
=======  ===========================  ==================  ==================

At typical the short channel's residue came down from 143.6 mV with the first-cut line. At
the other boost codes the model gives 285.6, 290.4 and 86.4 mV on the short channel at
typical (boost 0, 1 and 3), 178.3, 33.0 and 22.0 mV at slow (boost 0, 2 and 3) and 259 to
317 mV at fast, and at most 3.7 mV on the long channel. In the residue testbench the span of
clk_i phases with at most 30 mV is 10 ps on the short channel and 40 ps on the long one,
against a largest step of 7.6 ps in its clock sweep. The model at the slow corner stopped at its clk_late check ("clk_late has no edge within a period
of clk_s at late code 15"), which concerns the clkmux and not clk_cal. Its slow figures were
taken from the records of that run with the model's own functions and the clk_late check left
out. At the fast corner the short channel's best residue (287.5 mV) is set by the range,
because its crossing lies about 200 ps beyond code 31.

The logic bench was run on the new typical set (``make logic
PARAMETERS=tests/cases/link_typical.json``) and, for comparison, on the set of the first-cut
line. Five of its 17 cases fail with the new set and six with the old one. crossing_high_end
now passes (cph inside the passing codes 20 to 31). settle_positive, offset_beyond_range,
preamble_even, preamble_odd and offset_step_tracked fail with both sets on residual offsets
above 10 mV (12.7 to 44.7 mV with the new set), so they do not come from the cph line.

The step grows about 1.9 times from the fast to the slow corner, because it follows the RC
spread of the kit (rppd and cap_cmim ±10 % each) and the MOS corners of the drivers. With at
most 10 ps at the slow corner the range at the fast corner stays near 150 ps. Reaching
641 ps at the fast corner and 358 ps at the slow corner with one 5-bit line would take a
step that does not scale with the corner, for example an interpolator between the polyphase
outputs, whose steps are fractions of the clock period. That is not built.

Attempts
--------

The attempts were prototype netlists swept at selected codes, at typical unless stated.

* Line behind the qsel NAND mux from the 45 degree limiters, two cells with sharpeners: clk_cal
  at code 0 came 427 ps after clk_i with a 10 ps step.
* Transmission gate instead of the NAND mux and a three-stage clk_cal driver: 399 ps at code
  0 (467 ps slow, 344 ps fast), steps up to 10.8 ps at the slow corner.
* The limiter driving the first rc node through the transmission gate and one inverter
  between the nodes: 284 ps at code 0, with little corner spread, but the step followed the
  MOS resistance and rose 2.5 times from fast to slow (5.7 to 14.3 ps at code 1).
* A 2/5 µm driver for the first node and rppd dominant in both cells: 9.1 ps at code 1 at the
  slow corner, but a unit weighed 12 ps in the higher bits and the carry from 15 to 16 came
  to 17 ps. Two trims of the unit sides gave the final line.

The model's clock deck started the clock pair from the rails, and its first windows (codes
31 and 16) were read while the receiver's coupling still settled, with clk_cal drifting by
about 3 ps a period. This put the qsel = 1 table 810 ps instead of about 802 ps from the
qsel = 0 table at code 31, and the short channel's best residue at typical came to 34.4 mV.
The deck now starts the pair at half supply like the clkbuf testbench.

Runs
----

.. list-table::
   :header-rows: 1

   * - Command
     - Gives
   * - ``make clkbuf-phase``
     - the clkbuf figures at typical, slow and fast
   * - ``make link-parameters``
     - the model at typical
   * - ``python3 benches/model.py --corner slow`` (and ``fast``) with ``--rundir``
     - the model at slow and fast
   * - ``python3 benches/preamble_residue.py --channel short --corner typical`` with ``--rundir``
     - the residue testbench on the short channel
   * - the same with ``--channel long`` and ``--reuse-clocks`` on the short channel's folder
     - the residue testbench on the long channel

The crossing table was taken from the same model runs with the model's own functions
(``preamble_voltage`` at each boost code's ``sampling_phase_ps``). The attempts were run on
prototype netlists in the run folder and are not kept. Mismatch was not simulated, and the
model at slow and fast was run once each, so the residues there carry the fit error of the
cph table (up to 2.8 ps) as well.

The line was later replaced by a phase interpolator with a six-bit code (see the clkbuf cph interpolator note).

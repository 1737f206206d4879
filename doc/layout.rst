Layout
======

trimdac
-------

The trim DAC is drawn by ``draw_trimdac`` in ``layout/trimdac.tcl``. Its transistors are painted by hand, and the
MIM capacitor is the kit's cap_cmim PCell. The cell is 75.7 µm wide and 28.0 µm high (2120 µm²), with its origin
at the lower-left corner.

The clock and dump switches of both summing nodes share one diffusion at the left edge, in the order outp, clk,
sump, clkb, vdd, clkb, sumn, clk, outn, so outp and outn leave at the same distance above and below
y = 6.2 µm. To their right stand three tiers of unit slices. The lower tier holds 16 units of bit 5 and bit 3,
the middle tier the other 16 units of bit 5, the four keepers and bit 2, and the upper tier bits 0, 4 and 1. A
unit slice is a column 1.3 µm wide with, from the bottom up, the unit sink (w = 1 µm, l = 1 µm) on a poly band
shared by the whole tier for nbias, the dump switch to vdd, and the steering pair with its shared d contact.
Each bit is drawn by one loop over its units. Its gates run along the tier as poly tracks from a head column at
the left of the bit, where they are contacted and leave on Metal3. The two halves of bit 5 have their heads
at the same x, so the Metal3 lines of the lower half pass through the head of the upper half, and a Metal2 line
joins their d nodes.

Metal1 rails run along each tier in this order: vss, d of the bit, vdd, sump, d of the steering pair, sumn and
a second vdd rail. That last rail carries no current and only mirrors the supply rail under sump. On the left,
sump and sumn join the three tiers on two Metal2 spines, and a vdd line beside the sump spine matches the vdd
drop beside the sumn spine. The extracted wiring capacitance is 33.5 fF on sump and 33.3 fF on sumn, and
0.61 fF on outp and 0.62 fF on outn.

Above the tiers, each bit has a block with its code latch and its two enable gates, placed over the head of
the bit, so the three Metal3 lines from the head rise straight into it. The blocks stand at a 4.7 µm pitch in
the order bit 5, bit 0, bit 4, sign latch, clock inverter, bit 3, bit 2, bit 1. sign_q, signb_q, clk and clkb
run through all blocks as gate poly and from block to block on Metal1. The wells of the blocks are 2.48 µm wide
and the well of the clock inverter is 2.34 µm wide, and every tap stands at least 0.4 µm from the transistors (see the
note Taps beside gates in the trim DAC layout).

The 26 µm by 26 µm capacitor on nbias fills the right end. Its Metal5 bottom plate reaches the vss strap through
a row of Via4 and Via3 along the bottom edge. Its TopMetal1 plate leaves to the left through a tab onto a
TopVia1, Metal5, Via4, Metal4 and Via3 stack, which joins the nbias line on Metal3 at x = 44.8 µm. Metal4 and
above are used only inside the plate rectangle from (48.1, 0.4) to (75.3, 27.6) µm and the tab rectangle from
(44.1, 12.3) to (48.1, 15.7) µm, and the level above must route round both.

.. list-table:: trimdac pins, all on Metal3
   :header-rows: 1
   :widths: 16 20 20 24

   * - Pin
     - Centre x (µm)
     - Centre y (µm)
     - Size (µm)
   * - code0
     - 12.95
     - 24.90
     - 0.6 × 0.6
   * - code1
     - 41.15
     - 24.90
     - 0.6 × 0.6
   * - code2
     - 36.45
     - 24.90
     - 0.6 × 0.6
   * - code3
     - 31.75
     - 24.90
     - 0.6 × 0.6
   * - code4
     - 17.65
     - 24.90
     - 0.6 × 0.6
   * - code5
     - 8.25
     - 24.90
     - 0.6 × 0.6
   * - sign
     - 22.35
     - 24.90
     - 0.6 × 0.6
   * - clk
     - 24.40
     - 25.35
     - 0.6 × 0.6
   * - nbias
     - 44.80
     - 24.00
     - 0.6 × 0.6
   * - outp
     - 0.40
     - 5.00
     - 0.6 × 0.6
   * - outn
     - 0.40
     - 7.40
     - 0.6 × 0.6
   * - vdd
     - 37.85
     - 27.35
     - 75.7 × 1.3, top edge
   * - vss
     - 37.85
     - 0.65
     - 75.7 × 1.3, bottom edge

outp and outn share an x position because they leave towards the slicer at the left edge. Every other signal
pin has its own x position, at least 2.0 µm from the next.

The layout written by ``make build/gds/trimdac.gds`` passes the drc item (the kit's KLayout deck, no error) and
the lvs item (Magic extraction and netgen, matched) of ``signoff run`` on a configuration of kind analog that
lists trimdac alone, and its pex item gives 233 fF of wiring capacitance. The capacitances above come from
``signoff extract`` on the same configuration, capacitance only. The project's configuration of the drawn DFE
phase is not built yet, so no simulation of the extracted trimdac has been run.

Layout
======

thdac
-----

The threshold DAC is drawn by ``draw_thdac`` in ``layout/thdac.tcl``. Its transistors are painted by hand, and
the MIM capacitor is the kit's cap_cmim PCell. The cell is 80.0 µm wide and 28.4 µm high (2272 µm²), with its
origin at the lower-left corner.

The 26 µm by 26 µm capacitor on nbias fills the left end. Its Metal5 bottom plate reaches the vss strap through
a row of Via4 and Via3 along the bottom edge, at least 0.81 µm from the MIM, and its TopMetal1 plate leaves to
the right through TopVia1 onto a Metal5, Metal4 and Metal3 stack at x = 29.6 µm, which also carries the nbias
pin. Metal4 and above are used only inside the rectangle from (0.4, 0.2) to (30.3, 28.2) µm, and the level
above must route round it.

To the right of the capacitor, the bottom row holds the columns of bits 4, 2, 1 and 0 and, at the right edge, a
column with the keepers, the clock and dump switches of both summing nodes, the sign latch and the clock
inverter. A bit column is drawn by one loop over its 2^bit units and holds, from the bottom up:

- the unit sinks (w = 2 µm, l = 1 µm) on one poly bar for nbias, strapped on Metal2 at every source contact,
- a channel with the d track of the bit and the sump and sumn tracks on Metal2,
- the steering switches in one row, with the enp gates joined by one poly bar and the enn gates by another, one
  below the row and one above it,
- the dump switches to vdd and the two NOR gates.

Bit 3 is the same slice drawn 14.65 µm higher, above bit 4 on the vss rail of the NOR gates, and its NOR gates
stand in the NOR row beside those of bit 4. Its sump and sumn tracks join those of the bottom row through two
Metal3 links of equal length at x = 44.6 and 45.4 µm, its nbias bar is fed from the Metal3 stack of the
capacitor, and its dump switches have a vdd rail of their own under the vdd strap.

Metal1 runs vertically, Metal2 horizontally, and Metal3 vertically between rows and down to the supply straps.
The summing nodes are balanced in three ways. Odd bits begin their switch row on sumn and even bits on sump, so
that sump and sumn each carry 18 switch diffusions of equal area. The two tracks of the bottom row swap places
after bit 4, and bit 3 puts sump on the nearer track of its own pair, so that each node has about as many long
contact stubs as short ones. Bit 4 hangs its enn gates below the switch row, along the stubs, and the other bits
hang their enp gates there, so that each node lies beside its own enable gates for about half the units. The
right-hand column is mirrored about x = 75.8 µm, so outp and outn leave at the same height and at the same
distance from that axis. Both wells are more than 2.28 µm high (see the note Narrow wells read back as pnp).

The six code latches stand in one row above the NOR gates, next to the clock inverter at the right edge, at a
pitch of 4 µm (sign, then code0 to code4 towards the capacitor). The clock tracks (clk and clkb, two of each)
therefore run only along that row, about 26 µm, and reach the clock switches of the summing nodes through Metal3
in the right-hand column. The inverted code of bits 4, 3 and 2 reaches its bit column on a Metal2 track of its
own (below the latch row for bits 4 and 2, above the tier of bit 3 for bit 3), and that of bits 1 and 0, whose
latches stand above their columns, on Metal3.

.. list-table:: thdac pins, all on Metal3
   :header-rows: 1
   :widths: 16 20 20 24

   * - Pin
     - Centre x (µm)
     - Centre y (µm)
     - Size (µm)
   * - code0
     - 68.6
     - 25.1
     - 0.6 × 0.6
   * - code1
     - 64.6
     - 25.1
     - 0.6 × 0.6
   * - code2
     - 60.6
     - 25.1
     - 0.6 × 0.6
   * - code3
     - 56.6
     - 25.1
     - 0.6 × 0.6
   * - code4
     - 52.6
     - 25.1
     - 0.6 × 0.6
   * - sign
     - 72.6
     - 25.1
     - 0.6 × 0.6
   * - clk
     - 78.6
     - 25.1
     - 0.6 × 0.6
   * - nbias
     - 29.6
     - 5.0
     - 0.6 × 0.6
   * - outp
     - 74.9
     - 10.2
     - 0.6 × 0.6
   * - outn
     - 76.7
     - 10.2
     - 0.6 × 0.6
   * - vdd
     - 40.0
     - 27.8
     - 80.0 × 1.2, top edge
   * - vss
     - 40.0
     - 0.6
     - 80.0 × 1.2, bottom edge

The drawn cell passes the drc item (the kit's KLayout deck, no error) and the lvs item (Magic extraction and
netgen, matched) of ``signoff run`` on a configuration of kind analog that lists thdac alone. The project's
configuration of the drawn DFE phase is not built yet, so no simulation of the extracted thdac has been run.
Magic's own interactive check reports one MIM.e error (TopMetal1 near the MIM) on the hierarchical cell, which
is gone once the cell is flattened, because that check does not follow the TopMetal1 plate into the PCell.

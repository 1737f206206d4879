Layout
======

The core of each DFE phase is drawn: its two slicers with their threshold and trim DACs, its two pds and its mux (``dfe_core`` in ``spice/dfe_core.sp``). The clock mux and the SR latch of the phase stay schematic in ``spice/dfe_phase.sp``, which keeps an estimated wire load of 4 fF on clk_s and clk_late from the clock mux and 2 fF on yp and yn to the latch. ``make layout`` draws the core with Magic from ``layout/dfe_core.tcl``, which sources one script a leaf cell, and writes ``build/layout/dfe_core.gds``. ``signoff/dfe_phase.toml`` signs the drawn core off as a block of kind analog, with DRC in the PDK's KLayout deck, LVS against the schematic and the resolve bench on the capacitance-only extraction, and ``signoff/lane.toml`` takes the same extraction in every bench that holds a DFE phase.

Top cell
--------

The +h1 half sits at the bottom: the threshold DAC, the slicer and the trim DAC in a row, with the DAC outputs against the slicer's integrating-node pins, and the pd above the slicer and the trim DAC. The -h1 half is the same cells flipped upside down at the top, so that each net the halves share (inp, inn, clk_s, clk_late, nbias, cal, track, clr) meets its twin at one x. The mux sits in the routing channel between the two pds, beside the slicer outputs. The leaf cells use Metal1 to Metal3. The top cell runs Metal4 vertically from each leaf pin and Metal5 horizontally in the channel, and the script refuses to draw a riser or a run closer than 0.65 µm to one of another net, so a routing slip stops ``make layout`` before LVS. vdd reaches every leaf through Metal4 risers on its strap and a Metal4 spine at the left edge. vss is a Metal3 bar over the row and pd straps, joined by a second spine.

The core is 20 567 µm² (``signoff run signoff/dfe_phase.toml``, figure dfe_core.area_um2), and its wires carry 1669 fF in all (dfe_core.wiring_fF). The table below compares the extracted wire capacitance of the nets that the schematic level used to estimate (``make layout-loads``). The extracted figures include each net's wiring inside the leaf cells, which the estimates left out, so the integrating nodes (thnodep to thnodemn) and the clock nets are far above their estimates. The DAC outputs themselves are short (trnodep to trnodemn). The slicer outputs carry four times the estimate, and the slicer's output inverters and the mux's input gates were sized up for it (note slicer output drive).

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate (fF)
     - Extracted (fF)
   * - inp, inn
     - 8
     - 10.8, 11.3
   * - clk_s
     - 16
     - 89.3
   * - clk_late
     - 8
     - 42.3
   * - opp, onp, opm, onm
     - 8
     - 34.4, 39.6, 35.8, 38.3
   * - thnodep, thnoden, thnodemp, thnodemn
     - 2
     - 10.5, 10.9, 10.5, 10.7
   * - trnodep, trnoden, trnodemp, trnodemn
     - 2
     - 2.0, 1.6, 2.0, 1.6
   * - yp, yn
     - 2
     - 3.5, 2.6
   * - sel, selb
     - 8
     - 11.0, 11.2
   * - nbias
     - 12
     - 171.5

The model's clock deck and the lane's input deck load the clock mux with this clk_s and clk_late wire (``enatrim/link.py``, CORE_CLOCK_WIRE and CORE_LATE_WIRE). The model's slicer decks still load each slicer output with the schematic-level estimate.

.. image:: plots/dfe_core_layout.png
   :alt: drawn DFE-phase core

The picture is drawn from the built GDS by ``make layout-plot`` (``layout/plot.py``).

Leaf cells
----------

Every leaf cell is a Magic Tcl script in ``layout/``. The script defines ``draw_<cell>``, which draws the cell in a running Magic session with the PDK's technology and saves it under the schematic's subcircuit name. Devices are the PDK's PCells with the schematic's type, w, l and ng, and the wiring is hand-placed Metal1 to Metal3. Each cell has its origin at the lower-left corner, a vss strap along the bottom edge and a vdd strap along the top edge on Metal3 (1.3 µm wide, across the whole cell), and its signal ports on Metal3 rectangles of at least 0.6 µm by 0.6 µm that a via3 can reach from above. Nothing is drawn on Metal4 or above, except the DACs' MIM capacitors and the vias to their plates.

The substrate is tied to vss by a ptap strip under the vss strap and every NWell to vdd by an ntap strip 1 µm wide under the vdd strap. There is no other substrate or well connection.

``make build/gds/CELL.gds`` draws one leaf cell alone into ``build/gds``.

``gds_marks.py`` needs the ``klayout`` Python module. Magic writes rppd resistors without the EXTBlock layer (111/0), and the PDK's DRC and LVS decks then see no resistor. The script adds EXTBlock over every rppd it finds (PolyRes over pSD and SalBlock, with no nSD and no RES), 0.18 µm beyond the resistor's poly, in the cell that holds it. It leaves every other shape alone and can be run on a GDS that already carries the mark. ``make layout`` runs it on the top cell's GDS.

The sizes and pin positions below are those that the scripts draw. While they were drawn, each cell was run through ``signoff run`` on a configuration of kind analog that listed it alone, with zero DRC errors and an LVS match. CI checks the cells only inside the top cell.

slicer
~~~~~~

The slicer is 21.0 µm wide and 13.6 µm high (285.6 µm²). The NMOS devices sit in one row above the vss strap and the PMOS devices in one row below the vdd strap, mirrored about the vertical line x = 9.4 µm. The tail resistor XRB lies on that line between the two tail devices, turned so that its heads face tailp and tailn. From the centre outwards each half holds the tail device, the input device, the latch NMOS and the output inverter's NMOS, with the precharge devices, the latch PMOS and the inverter's PMOS above them. The input devices, the latch devices and the routes of thp, thn, latp and latn are mirror images of each other.

The output inverter's NMOS has two 3 µm fingers with the source in the middle. Its inner drain sits under the op or on line, and the outer drain joins it on Metal2. The gate contacts of the two fingers are tied by a Metal1 bar above the row, from which the gate line runs up to the inverter's PMOS (1.8 µm, one finger).

Six Metal2 tracks run between the rows, from the bottom: clk, latp, thp, thn, latn, clk. The order is symmetric, so thp and thn each have their own latch node on one side and the other integrating node on the other. The clk track under latp is drawn as long as the one over latn (8.3 µm), although only the tail gates need it, so that the clock couples equally into both latch nodes. The trim links XR1 and XR2 sit at the right end, turned so that each head lands on its track, and thp and thn run on their tracks to the ports at the left edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Centre x (µm)
     - Centre y (µm)
     - Side
   * - inp
     - 5.47
     - 11.75
     - top
   * - inn
     - 13.33
     - 11.75
     - top
   * - clk
     - 9.40
     - 11.75
     - top
   * - op
     - 2.61
     - 11.75
     - top
   * - on
     - 16.19
     - 11.75
     - top
   * - thp
     - 0.50
     - 6.90
     - left
   * - thn
     - 1.50
     - 7.50
     - left
   * - trp
     - 18.75
     - 6.90
     - right
   * - trn
     - 20.45
     - 7.50
     - right
   * - vdd
     - strap
     - 12.30 to 13.60
     - top edge
   * - vss
     - strap
     - 0.00 to 1.30
     - bottom edge

The top ports are 0.6 µm squares just under the vdd strap, at the ends of the Metal3 lines that bring inp, inn, clk, op and on up from the devices. Every signal port has its own x, and the closest two are 1.0 µm apart. The -h1 row uses the cell flipped upside down, which puts these ports next to the channel between the two rows.

dfemux
~~~~~~

The mux is 33.0 µm wide and 14.7 µm high (485.1 µm²). The row is 1.4 µm taller than its other devices need, because the input NAND gates have 2.8 µm NMOS stacks (note slicer output drive). It is one NMOS row and one PMOS row in columns, and every column whose two devices share a gate net has one Metal1 gate line across the channel. From left to right the columns are the two select transmission gates (XMN18 with XMP18, XMN19 with XMP19), the two keeper inverters, the restb inverter, the rest detector (four parallel NMOS and the series PMOS stack), the four input NAND gates (ap, an, bp, bn) and the two output NAND gates (yp, yn). The series devices of a gate stand side by side and are joined by short Metal1 links. Eight Metal2 tracks in the channel carry rest, restb, seli, selbi, ap, an, bp and bn, and the same tracks carry the NAND outputs and yp and yn where the select nets have ended. Drains reach their tracks on Metal3.

.. list-table::
   :header-rows: 1

   * - Port
     - Centre x (µm)
     - Centre y (µm)
     - Side
   * - ap
     - 0.35
     - 7.70
     - left
   * - an
     - 1.35
     - 8.30
     - left
   * - bp
     - 2.35
     - 8.90
     - left
   * - bn
     - 3.35
     - 9.50
     - left
   * - sel
     - 4.375
     - 7.70
     - left
   * - selb
     - 5.975
     - 8.90
     - left
   * - yp
     - 31.30
     - 7.10
     - right
   * - yn
     - 32.40
     - 5.30
     - right
   * - vdd
     - strap
     - 13.40 to 14.70
     - top edge
   * - vss
     - strap
     - 0.00 to 1.30
     - bottom edge

The ports sel and selb are drawn on the Metal3 line that joins the two sides of their transmission gate, which runs from y = 4.03 µm to 10.77 µm. Every signal port has its own x, at least 1.0 µm from the next.

thdac
~~~~~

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

trimdac
~~~~~~~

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

pd
~~

The pd is drawn by ``draw_pd`` in ``layout/pd.tcl`` from the kit's sg13_lv_nmos and sg13_lv_pmos PCells, one PCell for every device of the schematic at its own width and length. The cell is one row of columns at a 1.32 µm pitch. A column holds at most one NMOS, in the row above the vss strap, and one PMOS, in the row below the vdd strap. Every source, drain and gate that is not on a supply leaves its device on a vertical Metal2 stub in its own 0.44 µm slot and is joined to the other terminals of its net on a horizontal Metal3 track in the channel between the two rows. Where the NMOS and the PMOS of a column have the same net on one slot, the stub runs straight from one row to the other. Supply terminals reach their taps on Metal1.

The four flag nodes (xup, xdn, xlu, xld) cross the channel only once. Their other NMOS terminals are joined by a Metal2 bus under the NMOS row and their other PMOS terminals by a Metal2 bus over the PMOS row. This keeps the wire short on the node that the weak pull-up must charge when a flag is cleared.

From the left edge the columns hold the clk_late inverter with the rest of the late window and its keeper, then the op and on inverters with the other devices that have an op or on gate outside the flag stacks (the NOR that makes gate and the first pair of the late window). The four flags follow, lateup and latedn first so that open stays short. Each flag is drawn by one loop as its stack from the foot up, with a keeper beside every inner node, and then its latch, whose set node sits next to the en device. The enable latch and the enable sampling close the row.

With its extracted wiring the drawn pd does not yet pass the pd testbenches, as the note "pd layout: flags with the drawn wiring" describes, so it must not replace the schematic in the phase yet.

The figures below come from the drawn layout written by ``make build/gds/pd.gds``.

.. list-table::
   :header-rows: 1

   * - Width
     - Height
     - Area
   * - 87.80 µm
     - 11.13 µm
     - 977 µm²

Layers and bands of the pd
^^^^^^^^^^^^^^^^^^^^^^^^^^

Only Metal1, Metal2 and Metal3 are used, so Metal4 from the level above can cross the cell anywhere. The bands run across the whole width, with y measured from the cell's lower edge.

.. list-table::
   :header-rows: 1

   * - Band
     - y (µm)
   * - vss strap (Metal3) over the ptap strip
     - 0 to 1.20
   * - flag-node bus under the NMOS row (Metal2)
     - 1.09 to 1.31
   * - NMOS row (channel centres)
     - 1.80
   * - Metal3 tracks, 13 at a 0.44 µm pitch
     - 2.84 to 8.34
   * - PMOS row (channel centres)
     - 9.03
   * - flag-node bus over the PMOS row (Metal2)
     - 9.42 to 9.64
   * - NWell, over the whole width
     - 8.08 to 11.08
   * - ntap, 1 µm wide
     - 9.78 to 10.78
   * - vdd strap (Metal3)
     - 9.93 to 11.13

Pin plan of the pd
^^^^^^^^^^^^^^^^^^

Every signal port is a 0.6 µm square Metal3 pad stacked on the via of a gate or drain in the NMOS row, and no two pads share an x position within 1.3 µm. The order is that of the schematic's subcircuit.

.. list-table::
   :header-rows: 1

   * - Port
     - Centre x (µm)
     - Centre y (µm)
     - Pad on
   * - op
     - 12.88
     - 2.27
     - gate of the op inverter
   * - on
     - 14.20
     - 2.27
     - gate of the on inverter
   * - clk_late
     - 1.00
     - 2.27
     - gate of the clk_late inverter
   * - cal
     - 80.20
     - 2.27
     - gate of the cal inverter
   * - track
     - 81.52
     - 2.27
     - gate of the track inverter
   * - sel
     - 85.48
     - 2.27
     - gate of the sel pull-down
   * - clr
     - 76.24
     - 2.32
     - gate of the clr pull-down of en
   * - up
     - 57.32
     - 1.80
     - drain of the up buffer
   * - dn
     - 66.56
     - 1.80
     - drain of the dn buffer
   * - lateup
     - 33.56
     - 1.80
     - drain of the lateup buffer
   * - latedn
     - 48.08
     - 1.80
     - drain of the latedn buffer
   * - vdd
     - 43.90
     - 10.53
     - strap, 87.80 µm by 1.2 µm
   * - vss
     - 43.90
     - 0.60
     - strap, 87.80 µm by 1.2 µm

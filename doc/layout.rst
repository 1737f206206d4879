Layout
======

Every drawn leaf cell of a DFE phase's core is a Magic Tcl script in ``layout/``. The script defines ``draw_<cell>``, which draws the cell in a running Magic session with the PDK's technology and saves it under the schematic's subcircuit name. Devices are the PDK's PCells with the schematic's type, w, l and ng, and the wiring is hand-placed Metal1 to Metal3. Each cell has its origin at the lower-left corner, a vss strap along the bottom edge and a vdd strap along the top edge on Metal3 (1.3 µm wide, across the whole cell), and its signal ports on Metal3 rectangles of at least 0.6 µm by 0.6 µm that a via3 can reach from above. Nothing is drawn on Metal4 or above.

The substrate is tied to vss by a ptap strip under the vss strap and every NWell to vdd by an ntap strip 1 µm wide under the vdd strap. There is no other substrate or well connection.

A cell's GDS is written and marked as follows, from an empty folder such as ``build/layout``:

.. code-block:: sh

   echo 'source ../../layout/slicer.tcl; draw_slicer; gds write slicer_magic.gds; quit -noprompt' |
     magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
   python3 ../../layout/gds_marks.py slicer_magic.gds slicer.gds

``gds_marks.py`` needs the ``klayout`` Python module. Magic writes rppd resistors without the EXTBlock layer (111/0), and the PDK's DRC and LVS decks then see no resistor. The script adds EXTBlock over every rppd it finds (PolyRes over pSD and SalBlock, with no nSD and no RES), 0.18 µm beyond the resistor's poly, in the cell that holds it. It leaves every other shape alone and can be run on a GDS that already carries the mark. It must run on every GDS that Magic writes with an rppd in it, the top cell's included.

The sizes and pin positions below are those that the scripts draw. Both cells give zero errors in the PDK's KLayout DRC deck and match their schematics in Magic extraction with netgen. This was checked by ``signoff run`` on a configuration of kind analog that lists the one cell, with the marked GDS as its layout and the netlist from ``make netlists`` as its schematic.

slicer
------

The slicer is 21.0 µm wide and 13.6 µm high (285.6 µm²). The NMOS devices sit in one row above the vss strap and the PMOS devices in one row below the vdd strap, mirrored about the vertical line x = 9.4 µm. The tail resistor XRB lies on that line between the two tail devices, turned so that its heads face tailp and tailn. From the centre outwards each half holds the tail device, the input device, the latch NMOS and the output inverter's NMOS, with the precharge devices, the latch PMOS and the inverter's PMOS above them. The input devices, the latch devices and the routes of thp, thn, latp and latn are mirror images of each other.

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
------

The mux is 33.0 µm wide and 13.3 µm high (438.9 µm²). It is one NMOS row and one PMOS row in columns, and every column whose two devices share a gate net has one Metal1 gate line across the channel. From left to right the columns are the two select transmission gates (XMN18 with XMP18, XMN19 with XMP19), the two keeper inverters, the restb inverter, the rest detector (four parallel NMOS and the series PMOS stack), the four input NAND gates (ap, an, bp, bn) and the two output NAND gates (yp, yn). The series devices of a gate stand side by side and are joined by short Metal1 links. Eight Metal2 tracks in the channel carry rest, restb, seli, selbi, ap, an, bp and bn, and the same tracks carry the NAND outputs and yp and yn where the select nets have ended. Drains reach their tracks on Metal3.

.. list-table::
   :header-rows: 1

   * - Port
     - Centre x (µm)
     - Centre y (µm)
     - Side
   * - ap
     - 0.35
     - 6.30
     - left
   * - an
     - 1.35
     - 6.90
     - left
   * - bp
     - 2.35
     - 7.50
     - left
   * - bn
     - 3.35
     - 8.10
     - left
   * - sel
     - 4.375
     - 6.30
     - left
   * - selb
     - 5.975
     - 7.50
     - left
   * - yp
     - 31.30
     - 5.70
     - right
   * - yn
     - 32.40
     - 3.90
     - right
   * - vdd
     - strap
     - 12.00 to 13.30
     - top edge
   * - vss
     - strap
     - 0.00 to 1.30
     - bottom edge

The ports sel and selb are drawn on the Metal3 line that joins the two sides of their transmission gate, which runs from y = 2.63 µm to 9.37 µm. Every signal port has its own x, at least 1.0 µm from the next.

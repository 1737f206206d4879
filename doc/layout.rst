pd
==

The pd is drawn by ``draw_pd`` in ``layout/pd.tcl`` from the kit's sg13_lv_nmos and sg13_lv_pmos PCells, one PCell for every device of the schematic at its own width and length. The cell is one row of columns at a 1.32 µm pitch. A column holds at most one NMOS, in the row above the vss strap, and one PMOS, in the row below the vdd strap. Every source, drain and gate that is not on a supply leaves its device on a vertical Metal2 stub in its own 0.44 µm slot and is joined to the other terminals of its net on a horizontal Metal3 track in the channel between the two rows. Where the NMOS and the PMOS of a column have the same net on one slot, the stub runs straight from one row to the other. Supply terminals reach their taps on Metal1.

The clk_late, op and on inverters are placed at the left edge. Every other device with an op or on gate follows them (the NOR that makes gate, the first pair of the late window and the data device of each flag stack), so op and on end within 15 µm of the left edge and the slicer drives a short wire. The rest of the late window and its keeper, the remaining devices of the four flag stacks, the enable sampling, the enable latch and the four flag latches follow in that order. The four stacks and the four latches are each drawn by one loop.

The figures below come from the drawn layout written by ``make build/gds/pd.gds``.

.. list-table::
   :header-rows: 1

   * - Width
     - Height
     - Area
   * - 87.80 µm
     - 12.45 µm
     - 1093 µm²

Layers and bands
----------------

Only Metal1, Metal2 and Metal3 are used, so Metal4 from the level above can cross the cell anywhere. The bands run across the whole width, with y measured from the cell's lower edge.

.. list-table::
   :header-rows: 1

   * - Band
     - y (µm)
   * - vss strap (Metal3) over the ptap strip
     - 0 to 1.20
   * - NMOS row (channel centres)
     - 1.80
   * - Metal3 tracks, 16 at a 0.44 µm pitch
     - 2.84 to 9.66
   * - PMOS row (channel centres)
     - 10.35
   * - NWell, over the whole width
     - 9.40 to 12.40
   * - ntap, 1 µm wide
     - 11.10 to 12.10
   * - vdd strap (Metal3)
     - 11.25 to 12.45

Pin plan
--------

Every signal port is a 0.6 µm square Metal3 pad stacked on the via of a gate or drain in the NMOS row, and no two pads share an x position within 1.3 µm. The order is that of the schematic's subcircuit.

.. list-table::
   :header-rows: 1

   * - Port
     - Centre x (µm)
     - Centre y (µm)
     - Pad on
   * - op
     - 2.32
     - 2.27
     - gate of the op inverter
   * - on
     - 3.64
     - 2.27
     - gate of the on inverter
   * - clk_late
     - 1.00
     - 2.27
     - gate of the clk_late inverter
   * - cal
     - 47.20
     - 2.27
     - gate of the cal inverter
   * - track
     - 48.52
     - 2.27
     - gate of the track inverter
   * - sel
     - 52.48
     - 2.27
     - gate of the sel pull-down
   * - clr
     - 63.04
     - 2.32
     - gate of the clr pull-down of en
   * - up
     - 70.52
     - 1.80
     - drain of the up buffer
   * - dn
     - 75.80
     - 1.80
     - drain of the dn buffer
   * - lateup
     - 81.08
     - 1.80
     - drain of the lateup buffer
   * - latedn
     - 86.36
     - 1.80
     - drain of the latedn buffer
   * - vdd
     - 43.90
     - 11.85
     - strap, 87.80 µm by 1.2 µm
   * - vss
     - 43.90
     - 0.60
     - strap, 87.80 µm by 1.2 µm

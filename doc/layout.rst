pd
==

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

Layers and bands
----------------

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

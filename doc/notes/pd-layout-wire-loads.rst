pd layout: flags with the drawn wiring
======================================

The drawn pd is clean in DRC and matches its schematic, but with its extracted wiring it fails the pd testbenches at every corner. ``make pd-flags DRAWN=pd`` runs pd_flags and pd_select on the extracted layout, in build/runs/pd_drawn (``make build/extracted/pd.spice``, capacitance only), against the schematic's figures from ``make pd-flags`` in the DFE phase document.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - Unit
   * - pd_flags failures, drawn
     - 16
     - 13
     - 9
     -
   * - pd_select failures, drawn
     - 5
     - no result
     - 5
     -
   * - op to up, drawn
     - 462
     - 766
     - 249
     - ps
   * - clr to up cleared, drawn
     - 869
     - 1327
     - 619
     - ps
   * - pd power, drawn
     - 149.5
     - 107.9
     - 178.0
     - µW

At slow, pd_select stops because gate never falls far enough for its measurement in the window given. Both benches pass on the schematic.

The cell carries 241 fF of wiring in the extracted netlist, against none in the schematic. The largest loads sit on nets that every decision moves: gate (27 fF), en (21 fF), open (20 fF) and enb (19 fF). The flag nodes carry about 6 fF each, after they were moved onto their own Metal2 buses. The set delay grows 1.7 to 2.7 times, the clear delay about twice and the power three to four times. The late window, whose boundary lies only 45 ps and 35 ps from the test edges, then calls an early decision late (read 8), and en, which clr holds low, is still rising when the next decision arrives.

The cause is the pd's small margin against wire load, which the layout can only reduce. en must reach four stacks whose en devices sit beside their own latches, and open must reach both late stacks from the window, so a row of columns keeps these nets long. The circuit must tolerate the wiring of its layout, for example with stronger drivers on en, enb, gate and open and a late window centred again on the extracted netlist, and the layout must then be drawn again. The core keeps this first drawing, so the extracted pd that every sign-off bench simulates has these misses. No sign-off row exercises the flags: the lane benches hold track and cal low, and the offset bench runs its state machine on the model.

A second attempt was not kept. It gave the loaded nets stronger drivers (the gate NOR, the enable latch, the en pull-downs, the open pull-up and pull-down, and the opb, onb, enb and gateb inverters), switched the flag stacks' ties by long devices, clocked the late stacks from a delayed copy of clk_late and replaced the clocked keeper on open by an inverter and a transmission gate, with the same outline and pins. On the extracted pd it left 2, 5 and 1 pd_flags failures at typical, slow and fast (five late flags never set at slow, an op 28 to 35 ps before clk_late still judged late at typical and fast), a clear at slow of 1.63 ns against the 1 ns minimum clr width, and 185 µW of drawn pd power at typical. The schematic still passed. Its wider input gates added about 4 fF to each slicer output, and the core's 20 mV resolve time at the slow corner rose from 677 and 684 ps to 700.1 and 704.7 ps (h1 codes -19 and 0) against the 700 ps limit, so it was dropped. These figures come from the branch of that attempt (``make pd-flags DRAWN=pd`` and a development run of the resolve bench on the extracted core), which is not in the repository. The next attempt must keep the pd's load on op and on at the first drawing's, for example with one small inverter a slicer output inside the pd feeding the rest.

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

A third attempt looked first at why the first drawing sets wrong flags. In read 0 at typical, xlu fell from 1.2 V to 0.29 V between 4.0 and 4.2 ns, before its decision was late, while en rose and enb (19 fF on a 0.15 µm pull-down) had only fallen to 0.86 V. Each inner stack node is tied to vss by a keeper on the complement of the gate above it (enb, opb, clk_lateb), so while a complement lags its signal on the drawn wires, the device above and the keeper below conduct together and pull the flag node to vss. The same happens at every rising op and clk_late.

The attempt therefore removed the stacks. Each flag was set by one NMOS from a static gate (up from the NOR of enb and opb, lateup from the NOR of enb, opb and late), late was the NAND of a delayed clk_late and open, open was a clocked inverter from decided, the NAND of opb and onb, and each flag node had a pull-up on clrb while clr is high. op and on each drove one inverter. On the schematic, with a chain of six inverters on clk_late, this passed:

.. list-table::
   :header-rows: 1

   * - Figure, schematic
     - typical
     - slow
     - fast
     - Unit
   * - pd_flags failures
     - 0
     - 0
     - 0
     -
   * - op to up
     - 231
     - 325
     - 162
     - ps
   * - clr to up cleared
     - 212
     - 310
     - 150
     - ps
   * - xlu in case 16
     - 1.197
     - 1.138
     - 1.258
     - V
   * - early to late boundary, op after clk_late at the pins
     - -4
     - -9
     - -2
     - ps

Its drawing was clean in LVS, but PMOS wider than 0.8 µm leave the row's n-well and were extracted as thick-oxide devices, so every PMOS was held to 0.8 µm. On the extracted cell at typical every late flag was lost (5 pd_flags failures, 9 at slow) and op to up took 453 ps (739 ps at slow). The late clock chain took 515 ps over six inverters against 182 ps on the schematic, and 136 ps with the extracted capacitors removed, so the late clock reached the late NAND after clk_late had fallen. A chain of four inverters with doubled devices still took about 450 ps, and decided (19 fF) rose 250 ps after opb fell.

In this cell's style every device terminal carries a Metal2 stub across the track channel, so each net carries 4 to 25 fF and each stage costs 60 to 110 ps at typical. A pd with more than one stage between op and the window, or between clk_late and the late set, cannot keep the window boundary between the 45 ps and 35 ps test edges. The next attempt should keep op on the window's pull-down directly, as the first cell did, with the static set gates and the clrb pull-ups of this attempt, or draw the pd's devices in abutted rows with short local wiring.

These figures come from ``python3 -m enatrim.spice benches/pd_flags.sp`` with and without ``--drawn pd`` at each corner, and from scratch decks of the window boundary and the late chain, all run on edited copies of the pd schematic and layout script that are not in the repository.

A fourth attempt kept op and on on the window's own pull-up and pull-down, as in the first cell, so that open follows a decision in one stage, and took the static set gates and the clrb pull-ups from the third. The late condition became late_h, the inverted NAND of open and clk_late delayed by two inverters, driving both late flags, each set through late_h and its fired flag's set gate in series. Second input inverters beside the first kept the port pads on narrow devices, the enable request sat beside the enable latch to keep disabled short, and the request's pull-up and the latch's transmission gate were doubled, because on the drawing en fell 1.4 ns after sel and the unselected late op of case 16 set lateup. op and on carry 3.35 µm of gate in this cell against 3.75 µm in the first.

.. list-table::
   :header-rows: 1

   * - Figure, fourth attempt
     - typical
     - slow
     - fast
     - Unit
   * - pd_flags failures, schematic
     - 0
     - 0
     - 0
     -
   * - pd_flags failures, drawn
     - 2
     - 12
     - not run
     -
   * - op to up, drawn (read 0, just after a clear)
     - 519
     - 789
     - not run
     - ps
   * - xlu in case 16, drawn
     - 1.104
     - 1.132
     - not run
     - V

The schematic figures are from the version before the last resizing. On the drawing at typical two late flags were still rising at their reads, 800 ps after the decision. At slow the fired flags too were late, because the set path runs through opb (a long net), a NOR with two 0.8 µm PMOS in series, the set device and the flag's 20 fF output. The window itself held at both corners (op 52 ps before clk_late early, 27 ps after it late). The cell was not put into the core.

pd clear pulse
==============

The logic's pd_clr is high from each rising wclk to the next falling one, so with the clear wired straight to the pds every read held the decisions of half a word clock only, two of each slicer on clk_cal. On the drawn pd at the slow corner the band of clk_cal phases that keeps both was at most 0.84 ns, narrower than the phases the logic can choose (Design review, case 44). The logic runs on wclk alone and cannot make a shorter clear.

The lane now passes pd_clr through clrpulse (``xschem/clrpulse.sch``), which gives a clear of about 1 ns from each rising edge and holds its output low otherwise. Its output is the AND of pd_clr and a copy delayed by five inversions. The four delaying inverters have 0.65 µm channels, so the pulse follows the process corner as the pd's own clear does, being longest at slow, where the pd clears slowest. A strong inverter drives the clear wire of both phases (60 fF with the cores' runs) and the four pds. The pds' clear stays level-sensitive. A read then holds the decisions from the end of the pulse to the next rising wclk, about 5 ns.

``benches/clrpulse.sp`` drives pd_clr as the logic does and loads the pulse with four pds. Three pds take one decision a word: an op 4.0 ns into the word that the next pulse must clear, and an on 2.0 ns and an op 5.6 ns into the word that the read before the next pulse must hold. Together these span a read window of 3.6 ns. The flags are read at half supply, as the synchronisers take them.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - pulse width, schematic pd (ps)
     - 920
     - 1333
     - 655
   * - clrpulse failures, schematic pd
     - 0
     - 0
     - 0
   * - pulse width, drawn pd (ps)
     - 906 to 913
     - 1323 to 1327
     - 651 to 657
   * - clrpulse failures, drawn pd
     - 0
     - 9
     - 0

At the slow corner the drawn pd as it stands in the core is neither cleared by the pulse nor sets its flags in time: its clear takes 1.33 ns (Note pd layout: flags with the drawn wiring), and an on 2.0 ns into the word and an op 0.7 ns before the read are both lost. These are the drawn pd's faults, which the pulse cannot cover without giving up the read window.

In a first run with delaying inverters of 0.75 µm, loading four pds of the redesign described in the note pd layout: flags with the drawn wiring, the pulse was 1144 ps at typical and 1658 ps at slow, longer than needed. With 0.65 µm it is as above.

At the slow and cold crossing the pulse is 982 ps wide and the schematic pd passes (``python3 -m enatrim.crossed --benches clrpulse --crossings slow_cold``, written to a scratch table). The figures above come from ``make pd-flags`` (schematic) and ``make pd-flags DRAWN=pd`` (the pd cell's extracted layout), which now run ``benches/clrpulse.sp`` beside pd_flags and pd_select. A deck of the whole lane with the schematic core (not in the repository) reached its operating point with clrpulse in place and gave pulses of 921, 1319 and 660 ps from the logic's clr at typical, slow and fast. The lane benches were not run again.

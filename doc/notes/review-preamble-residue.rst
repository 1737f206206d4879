Preamble residue at the calibration clock
=========================================

Design
------

During the offset step all four slicers are clocked by clk_cal while the 1100 preamble arrives. In clkbuf, qsel picks clk_q or clk_qb and the 5-bit code cph (cph4 is the MSB) delays the chosen phase further. The residue s is the magnitude of the differential CTLE output at clk_cal. It must be at most 30 mV at every corner and on both channels (Enatrim architecture, Offset reduction), so that offset plus residue fits the ±80 mV trim range.

After the long channel the preamble is close to a 312.5 MHz sine. If the data clocks read h0 - h1 and then h0 + h1, a fundamental-only estimate puts the sine at about 1.41 h1 (less the precursor) at the plan's 90° phase, 0.5 UI after the second sample. With h0 = 180 mV and h1 = 80 mV that is 113 mV, and neither saturation code would lie within the trim range. The cph code was added to clkbuf for this reason, so that the logic can step clk_cal until both saturation codes fit.

Testbench
---------

``benches/preamble_residue.py`` is run from the repository root, for example ``python3 benches/preamble_residue.py --channel long --corner typical --rundir DIR``. Every run contains four ngspice decks on one thread, one after the other. A small AC deck measures the rx_esd capacitance at the pad common mode, so that the bench capacitor makes up 200 fF per pad. The other three are:

- a pulse probe: one bit at the preamble's level from rest, through the channel model, two rx_esd with their bench capacitors, rx_term (pre low), bias (100 µA with 1 MΩ) and the ctle at the channel's boost code (3 long, 1 short), loaded by the four slicers of ``build/netlist`` held in precharge and 30 fF of wire per output;
- a clock sweep: the clock pair (rail to rail, 50 Ω per side, 50 ps 20-80 % edges) into clkbuf, loaded by two clkmux, wire and the flip-flop clock inputs of the deserialiser and divider (as inverters of the same gate width), with qsel and cph stepped through all 64 settings;
- a steady run: the bench transmitter sends the preamble (2.0 Vppd open circuit, 50 Ω per side, 40 ps edges) through the same front end, and the slicers are clocked by clk_cal through the two clkmux with cal asserted.

The data eye centre is taken as the centre between the half-height points of the pulse at the CTLE output, and the clock pair is delayed so that clk_i rises there on the second bit of a run. The pulse peak is not used because the saturated pulse of the short channel peaks at its front (162 ps early). The largest |v| of the preamble between crossings is not used either, because it lies between the two bit centres of a run. Both alternatives are reported as figures.

In the steady run the data clocks are read over 4 clock periods after 40 UI of settling, with qsel and cph at 0, and s is then measured at the real clk_cal edges in four check windows of 4 periods each, (qsel, cph) = (0, 0), (1, 0), (0, 16) and (1, 16), using the last two edges. The residue at every other code and at every sampling phase is taken from the same steady waveform, with the clk_i edges moved by the clk_cal offset that the clock sweep found. This works because the preamble repeats every two clock periods and changes sign every period. The sweep uses Gray order and only the last edge of each 3-period window, because a delay capacitor whose switch has just opened needs about two periods to settle.

The measurement is ``enatrim.residue.residue`` (mean |v| at the rising clk_cal edges of a window, with an even count of edges so that a small offset cancels), and the data-clock read is ``enatrim.residue.run_samples``, which sorts the samples into first and second bits of a run by their signs.

Results
-------

The first table gives the preamble read on the data clocks and the residue at the plan's fixed 90° phase (a quarter period after clk_i), once with clk_i at the pulse centre and once with clk_i at the pulse peak. The clock delay is the delay of the rising ckp after a transmitter bit boundary, modulo one clock period.

========  =======  =====  ===========  ==========  ==========  =======  =======  ===========  ===========
Corner    Channel  Boost  Clock delay  h0 - h1     h0 + h1     h0       h1       s at 90°,    s at 90°,
                          (ps)         (mV)        (mV)        (mV)     (mV)     centre (mV)  peak (mV)
========  =======  =====  ===========  ==========  ==========  =======  =======  ===========  ===========
typical   long     3      885          317.3       285.2       301.2    -16.1    2.3          59.7
typical   short    1      121          559.3       313.7       436.5    -122.8   8.0          307.0
slow      long     3      696          390.6       392.9       391.7    1.1      7.5          78.3
fast      long     3      1020         222.8       189.9       206.4    -16.5    5.9          16.4
========  =======  =====  ===========  ==========  ==========  =======  =======  ===========  ===========

The second table covers the built clkbuf. s at cph 0 was measured at the real clk_cal edges for both qsel settings. The best code and its residue come from the clock sweep's offsets. The window is the span of sampling phases, around the best phase, in which s stays at or below 30 mV, and the largest step is that of the clock sweep.

========  =======  ===============  ===============  ==========  ============  ===========  ============  ============
Corner    Channel  s at cph 0,      s at cph 0,      Best s      Best code     Window       Largest cph   Sweep against
                   qsel 0 (mV)      qsel 1 (mV)      (mV)        (qsel, cph)   (ps)         step (ps)     check (mV)
========  =======  ===============  ===============  ==========  ============  ===========  ============  ============
typical   long     283.7            323.7            24.6        0, 12         40           88            119.3
typical   short    312.9            537.1            79.5        0, 12         10           88            24.7
slow      long     255.3            404.8            37.0        1, 13         35           103           193.1
fast      long     201.4            182.1            6.8         0, 24         55           28            5.0
========  =======  ===============  ===============  ==========  ============  ===========  ============  ============

The last column is the largest difference between the residue at a check code taken from the sweep's offsets and the one measured at the real clk_cal edges.

Findings
--------

With clk_i at the pulse centre, the plan's 90° phase lands within 2 to 8 mV of the preamble's crossing in every run. The pulses at the CTLE output are close to symmetric (h-1 below 2 mV, and h1 zero or negative at the channel's boost), and a 1100 pattern built from a symmetric pulse crosses zero at the bit boundary. The fundamental-only estimate of 1.41 h1 does not describe these pulses. The crossing is steep, though: about 1.4 mV/ps on the long channel at typical and about 6 mV/ps on the short channel, where the CTLE output is limited near ±560 mV. A data clock 20 ps (long) or 5 ps (short) away from the pulse centre gives more than 30 mV, and at the pulse peak s is 60 mV (long) and 307 mV (short) at typical. The plan takes the data phase from the model's eye and puts clk_cal a fixed quarter period after it, so nothing in the plan keeps s within 30 mV. The concern stands for the plan.

With qsel, the cph code reaches every phase of the clock period at typical and fast, but it does not bring s within 30 mV in every case:

- cph 0 puts clk_cal 23 ps after clk_i at typical, 440 to 580 ps after it at slow and 195 ps before it at fast, so s at cph 0 is 182 to 537 mV and the logic must search much of the range.
- The span of phases with s at or below 30 mV is 10 to 55 ps wide, while the largest cph step is 88 ps at typical (cph 27 to 28). A search can step over the span. On the short channel at typical no code reaches 30 mV (79.5 mV at best, cph 12), nor on the long channel at slow (37.0 mV at best, qsel 1 and cph 13). A 60 ps step limit is too coarse for spans this narrow.
- The delay of a code depends on its switching history. In the steady runs the clk_cal offset at a code differed from the clock sweep by 35 ps at cph 0 and by 163 to 169 ps at cph 16 (typical), by 54 to 152 ps at slow and by 3 ps at fast. The two steady runs at typical agreed within 0.2 ps with each other. The likely cause is that the bottom plates of the delay capacitors float while their switches are open, so their charge, which sets the load on the delay line, drifts over tens of nanoseconds. The best codes in the second table carry this uncertainty at typical and slow.
- At slow, clk_cal stops toggling at the top codes (cph 29 to 31 for both qsel settings, where the delay line output swings only 0.36 to 0.72 V), and at cph 28 it just crosses half supply. The testbench reports these codes and exits with an error.

The clkmux path from clk_cal to clk_s is 9 ps (typical), 12 ps (slow) and 6 ps (fast) slower than its path from a data clock (clkmux delay testbench), so the slicers sample that much later than the clk_cal edges used here. At the short channel's slope this shift alone is worth about 50 mV, and it is not in the tables.

The residue against phase carries a small kink about 100 ps before the crossing on the long channel. It lies where the four slicers fire during the read window (clk_s about 260 ps after clk_i), which points to their kickback, and it does not move the crossing.

Runs
----

The tables come from the schematic with ``python3 benches/preamble_residue.py --channel <channel> --corner <corner> --rundir build/runs/review/<folder>``, one run a line below. The clock sweep depends only on the corner, so the short channel at typical took its clk_cal offsets from the long channel's sweep (``--reuse-clocks``), and the slow run was repeated the same way after the dead codes had stopped the first one. The long channel at typical was first run with a preamble that held the first bit's level from time zero, which left the board coupling capacitors charged. Its clock sweep was kept and its steady run repeated with the preamble at rest before the first bit (``long_typical2``). That run stopped on a check which has since become a reported figure (the last column of the second table), and its figures were taken from its records with the testbench's own analysis.

The clkbuf schematic was being revised while these runs were made, and each run records the checksums of the netlists it found in ``results.json``. The sweep and the steady run of the long channel at typical used the same clkbuf netlist, so the history effect above rests on that pair. At slow and fast the sweep and the steady run may have used different revisions, so their last column is not a clean measure of history. A repeat of the long channel at typical with the clkbuf netlist of the end of this work (``long_typical3``) gave 7.1 mV at 90° with clk_i at the pulse centre, 52 mV with clk_i at the pulse peak, 270 and 325 mV at cph 0 and a 45 ps window.

=======  =======  =================================  =========  =============
Corner   Channel  Decks in the run                   CPU (s)    --rundir
=======  =======  =================================  =========  =============
typical  long     clock sweep, pulse, pad            not timed  long_typical
typical  long     pulse, steady, pad                 not timed  long_typical2
typical  long     pulse, steady, pad (later clkbuf)  218        long_typical3
typical  short    pulse, steady, pad                 157        short_typical
slow     long     clock sweep, pulse, pad            337        long_slow
slow     long     pulse, steady, pad                 203        long_slow2
fast     long     clock sweep, pulse, steady, pad    537        long_fast
=======  =======  =================================  =========  =============

The clock sweep alone costs about 4 to 5 CPU minutes, because it carries clkbuf and its loads through 64 windows of three clock periods, so a complete run of one corner and channel takes about 9 CPU minutes. The pulse and steady decks take about 2.5 to 3.5 minutes together. Each run folder also holds ``results.json`` with the residue for every code and for every phase in 5 ps steps, and the plots of both are in the run's PNG file beside the folder.

Rerun with the final delay line
-------------------------------

The tables above were taken with an earlier cph line, which stopped toggling at codes 29 to 31 at the slow
corner. After the line was rebuilt (see the clkbuf cph delay line note) two cases were run again with the same
command.

.. list-table::
   :header-rows: 1

   * - Corner
     - Channel
     - s at cph 0, qsel 0 / 1 (mV)
     - Best s (mV)
     - Best (qsel, cph)
     - Span with s at most 30 mV (ps)
     - Largest cph step in the sweep (ps)
     - Dead codes
   * - typical
     - short
     - 307.4 / 429.5
     - 3.6
     - 1, 27
     - 10
     - 40.6
     - none
   * - slow
     - long
     - 341.9 / 399.4
     - 23.4
     - 1, 11
     - 35
     - 84.5
     - none

Both cases now reach a code within 30 mV. At the slow corner the largest step seen by this bench (84.5 ps) is
still wider than the 35 ps span, so a code within 30 mV is found here but is not assured at every corner and
channel. Runs: ``python3 benches/preamble_residue.py --channel short --corner typical`` and ``--channel long
--corner slow``, about 490 and 545 CPU seconds.

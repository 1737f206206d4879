Block simulation cost
=====================

Every sign-off bench must simulate the link model's decks it uses at its own corner and keep
no results for another bench. The decks had been shared between the model, lane, offset and
resolve benches of one corner, because on their own they cost about 650 CPU seconds a corner
and would have run in the model bench, in both lane benches and in each of the thirty offset
samples. The sharing was removed, and the decks were cut so that each bench can afford its
own. The aim was 3 CPU minutes a corner for the whole set. It is missed by about 10 %.

Every figure here comes from the schematic. CPU seconds are user and system time of the
ngspice processes, taken by ``os.wait4`` around each one and kept in the run folder's
``cost.json`` (``deck_cpu_s``). The machine was shared with other runs throughout, and the
same work varied by 10 to 30 % in CPU time between runs.

Result
------

``make model CORNER=typical`` was run before the first change and again after the last one,
and ``make model CORNER=slow`` and ``CORNER=fast`` after the last one. The first run used two
workers and recorded only the wall time of each deck, so its deck figures are wall seconds.
Its twelve decks took 650 CPU seconds in all.

=============================  =================  ==========  ==========  ==========
Deck                           Before, typical    Typical     Slow        Fast
                               (wall s)           (CPU s)     (CPU s)     (CPU s)
=============================  =================  ==========  ==========  ==========
clocks                         93                 32          32          34
threshold_dac                  210                53          47          48
trim_dac                       281                57          58          57
front_long_0 to 3              8.4 to 10.8        8           8           9 to 10
front_short_0 to 3             3.1 to 4.2         3           3           3 to 4
decision                       46                 13          12          13
all decks (CPU s)              650                199         191         203
whole command (CPU s)          681                228         221         236
=============================  =================  ==========  ==========  ==========

The model's printed figures:

===================================  ===========================  ===========================  ===========  ===========
Figure                               Before, typical              Typical                      Slow         Fast
===================================  ===========================  ===========================  ===========  ===========
peak_eye_short_mv                    775.7                        777.0                        758.3        671.2
peak_eye_long_mv                     442.2                        442.2                        428.5        325.2
settle_positive_words                1088                         1088                         1270         4001
settle_negative_words                1088                         1088                         1298         4001
step_errors                          0                            0                            0            0
trims from +40 mV, residuals         28, 0.5 mV                   27, 1.9 mV                   16, 1.2 mV   flagged
trims from -40 mV, residuals         -27, -0.9 mV                 -27, -0.8 mV                 -17, 1.7 mV  flagged
slicer offset, sensitivity           -0.02 mV, 0.0183 mV          -0.02 mV, 0.0183 mV          0.02, 1 mV   -0.02, 0.0002 mV
===================================  ===========================  ===========================  ===========  ===========

The boost, phase and h1 code of both channels and the residues at clk_cal are unchanged at
typical. The short channel's eye moves by 1.3 mV because it takes threshold code -31, whose
shift moved by 0.65 mV (see below). At fast the offset loop flags every slicer, as it did
before (the long channel's residue is 67.4 mV there), and the slow sensitivity of 1 mV is
that of a slicer that does not decide 0.1 mV within the window, which the deck before these
changes gives at slow as well.

``signoff sim signoff/lane.toml model --corner slow`` gave the same five figures as
``make model CORNER=slow`` in 225 CPU seconds, so the deck that carries the pd's clock input
finds the pd in the sign-off netlist as well.

One offset sample at each corner was run with ``make offset CORNER=CORNER SEED=SEED``
(schematic, one ngspice process at a time). Each reran its own model decks
(``front_long_2``, ``clocks`` and ``decision``).

===============================  ==============  ==============  ==============  ==============
Figure                           typical, 1      typical, 2      slow, 1         fast, 1
===============================  ==============  ==============  ==============  ==============
``before_mv``                    20.25           14.88           20.25           20.25
``after_mv``                     2.02            1.28            1.69            2.14
trim codes p and m               15, -14         12, 7           9, -9           24, -20
CPU time of the command (s)      168             148             156             250
of which the model's decks (s)   51              50              58              53
===============================  ==============  ==============  ==============  ==============

The offsets at trim 0 differ from those of the samples in Enatrim DFE phase, Resolve and
offset results, which were taken before later changes to the design, so this table is not a
comparison of the changes here. Every sample stays within 5 CPU minutes.

Changes
-------

Each change was measured against the deck before it at typical, one deck at a time.

Node guesses
    ngspice recomputes the operating point at the start of every transient, and every
    bisection step is a transient. The slicer decks now solve their circuit's operating
    point once in a deck of their own (``wrnodev``) and hold each node's voltage as a
    ``.nodeset``. The DAC decks of 13 and 15 copies took 136 and 172 CPU seconds (195 and
    262 s of analysis before), and every threshold came out exactly as before. The slicer
    deck took 29 CPU seconds with the same decision times, and its output peaks moved by
    at most 2 µV.

Clock load
    Four whole pds loaded clk_late in the clock deck and held 428 of its 610 transistors.
    They were replaced by the pd's clock input alone (``pd_clock_load``, taken from the pd
    netlist): its clock inverter and every transistor that clk_late or the inverter's output
    gates, with their other drains and sources on their bulk.
    ``make clock-load CORNER=CORNER`` (``python3 benches/clock_load.py``) runs the deck both
    ways. The pd's clock input makes clk_late later by 0.18 to 0.24 ps at every late code and
    leaves clk_cal and clk_s as they were.

    =========  ================  ====================  =======================
    Corner     Four pds (CPU s)  Clock input (CPU s)   clk_late later by (ps)
    =========  ================  ====================  =======================
    typical    90                31                    0.20 (0.19 to 0.20)
    slow       82                30                    0.23 (up to 0.24)
    fast       103               35                    0.18 (up to 0.18)
    =========  ================  ====================  =======================

    The difference is the same at every late code, so no capacitor was added to calibrate
    it out. The check must be run again whenever the pd changes.

DAC transfer by walking codes
    Each DAC's deck now holds two slicer copies. One walks the positive codes and the other
    the negative ones, from code 0 up through the codes measured before, with the walking
    DAC's code pins set by sources between bisections. Each code is bisected in a bracket
    centred on the line from the copy's code 0 through the code below it, in 6 steps over
    ±12.5 mV, and the top code in 7 steps over ±25 mV, which keeps the 0.39 mV of the 11
    steps over ±400 mV before. A code whose result lies in the last step at either end of
    its bracket fails the deck. The largest distance from a centre was 6.8 mV for code 1
    (threshold DAC, slow) and 11.9 mV for the top code (trim code 63, slow).

    At typical the walk with 7 steps over ±25 mV for every code took 59 and 65 CPU seconds
    (threshold and trim), and the final brackets 53 and 57 s. Both gave the same shifts,
    and every shift agreed with the deck before within 0.2 mV, except at the top codes. Threshold codes 31 and
    -31 moved by +0.31 and -0.65 mV, and trim codes 63 and -63 by -0.73 and +0.69 mV, each
    time away from zero. The old decks held 26 and 30 DACs on the shared bias node and the
    new ones 4, which may be the cause, but it was not traced.

Interpolated decision times
    The slicer deck took its decision times as the first time point above half supply at a
    2 ps step. It now records each case at the 10 ps maximum step of the bisection and
    interpolates both crossings (``decision_ps``). At typical every decision time moved by
    -0.20 to +0.73 ps and the sensitivity stayed at 0.0183 mV. The deck took 13 CPU seconds
    against 29 s with the 2 ps step. At slow the old deck (27.6 CPU seconds) gave decision
    times within 0.8 ps of the new one's and the same undecided case at 0.1 mV.

Parts per bench
    A lane bench now runs its own channel's front ends (``lane_parts``) and no longer the
    other channel's four. A training run on the long and on the short channel with the
    typical set gave the same boost, h1 code, trims and sampling phase with and without the
    other channel's pulses.

Tried and dropped
-----------------

* Saving only the vectors a deck reads (``.save``) cut the clock deck from 32.6 to 31.7 and
  a long-channel front end from 8.9 to 8.2 CPU seconds at typical, within the machine's
  spread, so the decks keep every vector.
* In the walking threshold deck, ``.option itl1=400`` took the operating points from 4692
  to 3483 iterations with the same thresholds, and the operating points that fell back to
  gmin stepping from nine to one, but the deck's CPU time did not come down against the
  spread.
  Node guesses without the walking DACs' nodes took 82 CPU seconds, and no node guesses
  85 s, against 53 s with every node.

What is left
------------

The DAC decks are 110 of the 199 CPU seconds at typical, about 0.6 CPU seconds for each copy
and bisection step, of which the transient takes about 70 %. The front ends take 44 s and
the clock deck 32 s. Further cuts would change what is measured (fewer codes, a shorter
decision window or a coarser step), and the notes link model cost and offset bench on the
model record what coarser steps did before.

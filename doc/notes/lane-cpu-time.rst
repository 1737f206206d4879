Lane CPU time
=============

A lane command simulates the whole lane in transistors, and its CPU time limits how many
lane runs CI can afford. Its cost a UI is a
figure to bring down (Enatrim architecture, Budgets). The aim is about 4 CPU seconds per
simulated UI of data, to be bought first by taking the slicer thresholds inside the lane's
own ngspice session.

Measurement
-----------

Both figures come from the schematic with ``/usr/bin/time -v python3 benches/lane.py
--channel long --corner typical --rundir build/runs/measure/<folder>``, ngspice on one
thread. The user time covers the command and every ngspice process it starts. The runs
were made on a shared machine with a load average of 11 to 13 on 8 cores, so the figures
can differ from runs on an idle machine by some percent. ngspice's own ``rusage time``
report follows the elapsed time on this machine and is not used for CPU.

Before, the thresholds were searched in five decks of four dfe_phase chains each, run
beside the lane transient in a second ngspice process. After, the search runs on the
lane itself in the first 56 UI of the same transient.

=========================================  =================  =================
Figure                                     Before             After
=========================================  =================  =================
data part of the lane transient            168 UI             168 UI
threshold search                           5 decks, 64 UI     56 UI of the lane
ngspice processes at once                  2                  1
user time of the command                   1797 s             1660 s, 1800 s
CPU per UI of data                         10.7 s             9.9 s, 10.7 s
search alone                               about 550 s        414 s
wall time (shared machine)                 32.0 min           29.3, 32.3 min
=========================================  =================  =================

The two runs after the change gave the same figures to the last digit, but their user
times differ by 8 %, as much as the change itself, because of the load on the machine. The
saving is therefore no larger than the spread of the measurement.

After, the search alone is the ngspice process's CPU time when the transient resumed for
the data (414 s in the first run, read from ``/proc`` during the run), and the data part
took about 1234 s, 7.3 s a UI. Before, the lane transient and the search chains were not timed apart, so the
search figure is the command's user time less the input deck and the same 1234 s of data.
Every figure of the lane (errors, latency, energy, cursors) is the same in both runs
except the eye, which moved from 520.7 to 524.3 mV with the thresholds taken on the lane.

Why the aim is not met
----------------------

By the estimate above the search costs about a quarter less, which the spread of the
measurement can hide. Bisection needs 12 decisions a slicer against
17 in the earlier rounds of levels, and the settling periods are paid once instead of in
every round. The lane's two slicers of a phase share their input, though, so each phase
serves one slicer an edge, where each chain served its own slicer at every edge.

The data part alone costs about 7.3 CPU seconds a UI, so no change to the search can reach
4 s a UI. The transient is bound by its 10 ps maximum step. Its 134 ns of data need at
least 13 400 steps at that limit, and ngspice took 15 854 (16 090 before), so most steps are
set by the limit rather than by the edges. A larger maximum step between edges would be the next saving, but it
also coarsens the slicer's regeneration, which the step control does not see as an edge,
and it was not tried here. The device load is the other share, with about 1 300 PSP devices
and the kit's r3_cmc resistors. KLU instead of Sparse 1.3 saved about 20 % on a threshold
search deck and is not used.

Codes from training
-------------------

The lane now takes its codes from a training run on the link model of its corner, so the
command first makes the model's block simulations and trains the logic. In the run
``python3 benches/lane.py --channel long --corner typical --rundir
build/runs/lanecodes/long_typical`` (load average 7 to 10 on 8 cores), the block
simulations took 1667 CPU seconds (user and system time of the ngspice processes, two decks
at a time, 18.5 min wall). The two DAC transfer decks (756 and 714 s wall) and the clock
deck (322 s) were the longest. The committed typical parameter set took 600 CPU seconds
for the same decks on a quieter machine. The training run itself took 38 s wall in
Icarus. The command writes the user time of the block simulations, the training and the
lane into ``results.json`` (``cpu_user_s``).


Where the lane session's time goes
----------------------------------

The run ``/usr/bin/time -v python3 benches/lane.py --channel long --corner typical
--parameters tests/cases/link_typical.json --rundir build/runs/lanecost/before`` took the
committed typical parameter set instead of the block simulations, so that its user time
is the training and the lane alone. It gave exactly the CI run's figures. The load average
was 5 to 9 on 8 cores, and the lane session took 2352 CPU seconds, 14.0 s a UI of data,
more than the 9.9 to 10.7 s measured before on the same deck. The CPU time of one ngspice
process on this machine therefore moves by a third with the load of the other processes,
and the time points of the transient are the figure to compare runs by.

The ngspice process's CPU time was read from ``/proc`` every 5 s, and the search's share is
its CPU time when the last search record was written. The data part's CPU time is split by
the time points in each stretch of the record, at that part's mean CPU time per point.

=====================================  ======  ===========  ===============
Stretch of the lane transient          UI      Time points  CPU s (approx.)
=====================================  ======  ===========  ===============
operating point and threshold search   56.0    4916         695
to the first word bit at the pads      3.7     328          36
16 settling bits                       16.0    1417         156
127 compared bits                      127.0   11306        1243
after the last compared bit            21.3    1899         209
=====================================  ======  ===========  ===============

The operating point at typical costs a few seconds and the input deck 8 s. The step was
at its 10 ps limit in 83 % of the 19 867 time points, about 88 points a UI everywhere. After the last
compared bit the word still has to be presented, 10.3 UI after its first bit, and read
2 UI later, which leaves 8 UI that the stream never needs. The start of the stream at the
first word clock edge after the divider starts already lies 3 bits before the first
transmitted bit, so the settling bits cannot be cut without comparing bits that never saw
the data.

Cuts
----

The following cuts keep every compared bit, the 16 settling bits and the eye's decisions
over at least one whole PRBS7 period.

* The range ends of the threshold search (-300 and +300 mV) are taken by both slicers of
  a phase at the same edge, because they share their input. Each phase needs 22 edges
  instead of 24, and the thresholds keep their 0.59 mV bracket.
* The transmitter starts in whole words after time zero, as before, but it may start
  before the search ends, as long as its first edge reaches the pads at least 2 UI after
  the last search edge. On the long channel (5.0 ns) this takes a word off the time before the data (48 UI
  instead of 56). The short channel keeps 56 UI.
* The spare word at the end is dropped. The stream always starts at the first word clock
  edge, because the divider starts after the data reaches the pads on both channels, and
  the end still leaves up to a word for that edge to come late. Cutting 8 to 15 UI off the
  end of the record of the run before left every figure as it was (errors, bits, eye,
  energy) and moved the latency by less than 0.01 UI, because the channel delay is the
  median over fewer pad crossings.
* The transient runs on ngspice's KLU solver instead of Sparse 1.3, which saved about 20 %
  on a threshold search deck before.
* The maximum step is 20 ps instead of 10 ps.

A second run added a 30 ps maximum step and ``.option trtol=14``, twice ngspice's default
truncation error tolerance. With the trapezoidal rule the step set by the truncation
error grows with the square root of that tolerance.

Each run below is ``/usr/bin/time -v python3 benches/lane.py --channel long --corner
typical --parameters tests/cases/link_typical.json --rundir build/runs/lanecost/<run>``
from the schematic, one ngspice process at a time.

=========================  ==========  ============  ==============================
Figure                     before      A             B
=========================  ==========  ============  ==============================
change                     none        the cuts      A, 30 ps maximum step,
                                       above         trtol 14
load average (8 cores)     5 to 9      4 to 7        4 to 6
simulated UI (search)      224 (56)    208 (48)      208 (48)
time points                19 867      11 068        8157
points a UI, data part     88          51            37
steps at the maximum       83 %        41 %          32 %
lane CPU s                 2352        1344          1130
of which the search        695         435           332
CPU s a UI of data         14.0        8.4           7.1
CPU s a simulated UI       10.5        6.5           5.4
errors, bits               0, 127      0, 127        0, 127
eye_mv                     273.5       272.2         271.1
latency_ui                 10.31       10.31         10.32
energy_pj                  6.48        6.48          6.48
model_eye_mv               275.2       275.1         274.9
model_error_pct            0.6         1.1           1.4
=========================  ==========  ============  ==============================

Run A moved the eye by 1.3 mV (0.5 %), the threshold of the limiting slicer (oddm) by
0.02 mV and the main cursor from 187.1 to 186.9 mV. The lane's CPU time fell by 43 % and
its time points by 44 %, so the CPU time per point stayed the same. The larger steps need
more Newton iterations each, which KLU's cheaper solve may only have paid for, and the two
were not measured apart.

Run B moved the eye by 2.3 mV (0.9 %) from the run before, the limiting slicer's threshold
by 0.01 mV, the main cursor from 187.1 to 186.0 mV and the latency by 0.01 UI. The lane's
CPU time fell by 16 % from run A and its time points by 26 %, so each point cost more
(0.13 s against 0.11 s in the data part). Run B is kept. Against the run before, the lane
session costs 52 % less CPU time and takes 59 % fewer time points, and a UI of data costs
7.1 CPU seconds instead of 14.0 at this machine's load.

Only the typical corner was run with these settings. The lane deck's operating point alone
(the deck of run B with ``op`` and no transient) converged under KLU at slow and fast with
the long channel's codes, and at typical and fast with the trims at 63 that the short
channel's training gives. KLU printed singular-matrix warnings during gmin stepping in
every one of them, and those operating points took 40 to 94 CPU seconds.

Why the aim is still not met
----------------------------

At 7.1 CPU seconds a UI of data, the lane is still well above the aim of about 4. The data
part takes 37 time points a UI at about 0.13 s each. Only a third of the steps are at the
30 ps limit, so a still larger maximum step would save little. The rest are set by the
truncation error at the clock and slicer edges and by the breakpoints of the clock and
transmitter sources, about three a UI, after each of which ngspice restarts from a short
step. The cost of a point comes from about 1 300 PSP devices and the kit's r3_cmc
resistors, and these runs did not split the device evaluation from the matrix solve or
count the Newton iterations. A further loosening of the
truncation error was not tried, because the eye already moved by 0.9 % and the slow and
fast corners have not been run with these settings.

KLU taken out
-------------

In the sign-off run of the merged tree (``.ci/run``, stopped once the row had failed) the long-channel lane at
typical failed at its operating point under KLU: "singular matrix" at xlane.xeven.thnodep, failed gmin and
source stepping, and then "Timestep too small" at the initial time point, so the threshold search wrote no
record. The tree then held the seven-bit late code and the wider pd late stacks, which the runs above did not
have. The same deck with ``op`` alone, run by hand from that run's folder, failed again under KLU (source
stepping failed) and converged in 19 CPU seconds on the default solver. The lane deck therefore runs on the
default solver with the 30 ps maximum step and ``trtol`` 14, and the offset bench's deck, which selected KLU for
a quarter less CPU, went back to the default solver too. The CPU figures above were measured with KLU, whose own
share of the gain was never separated from the larger steps.

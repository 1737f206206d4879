Lane CPU time
=============

A lane command simulates the whole lane in transistors with a 2 ps step and a 10 ps
maximum step, and its CPU time limits how many lane runs CI can afford. Its cost a UI is a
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


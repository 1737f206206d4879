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
user time of the command                   1797 s             AFTER_USER
CPU per UI of data                         10.7 s             AFTER_PER_UI
search alone                               about 540 s        about 415 s
wall time (shared machine)                 32.0 min           AFTER_WALL
=========================================  =================  =================

The search alone before is the command's user time less the lane transient and the input
deck, which were not timed apart, so it is an estimate. After, it is the ngspice process's
CPU time when the transient resumed for the data (read from ``/proc`` during the run).

Why the aim is not met
----------------------

The search costs about as much as before because the lane's two slicers of a phase share
their input, so one lane serves two slicers an edge where the four chains served four. What
it saves is the second ngspice process and the four spare slicers of the chains.

The data part alone costs about 7.4 CPU seconds a UI, so no change to the search can reach
4 s a UI. The transient is bound by its 10 ps maximum step: 134 ns of data needs 13 400 steps
at that limit, and ngspice takes about 16 000, so most steps are set by the limit rather
than by the edges. A larger maximum step between edges would be the next saving, but it
also coarsens the slicer's regeneration, which the step control does not see as an edge,
and it was not tried here. The device load is the other share, with about 1 300 PSP devices
and the kit's r3_cmc resistors. KLU instead of Sparse 1.3 saved about 20 % on a threshold
search deck and is not used.

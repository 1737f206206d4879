Lane CPU time
=============

One lane command at the typical corner on the long channel
(``python3 benches/lane.py --channel long``, transistor leaves, ngspice on one thread)
simulates 168 UI and costs the following. The ngspice figures are its own
``rusage time`` report (total analysis time), the command figure is the user time of the
whole command from the shell's ``time``.

=====================================================  ==========  ================
Part                                                   CPU (s)     per simulated UI
=====================================================  ==========  ================
lane transient, 168 UI (2 ps step, 10 ps maximum)      1253        7.5 s
threshold search, 5 rounds of four dfe_phase chains    about 530
input deck (operating point, two AC points, 6.4 ns)    about 7
whole command, user time                               1821        10.8 s
=====================================================  ==========  ================

The two earlier long-channel runs of the same length took 1264 s and 1493 s of lane
transient, and the short-channel command of 168 UI took 1179 s (7.0 s a UI).
The lane transient and the threshold search run side by side, so the command's wall
time was 21 min.

This is about three times the 5 to 9 CPU minutes assumed for a lane run (Enatrim
architecture, Budgets), and six lane runs in CI would take some 3 CPU hours
with their searches. The transient took 16 000 accepted points (about 80 ms a point), and
the device load dominates, with about 1 300 PSP devices and the kit's r3_cmc resistors. A
130 ns transient of the long channel alone (288 sections a side, an earlier version) took
82 s, so the ladder is a sizeable share. KLU instead of Sparse 1.3 saved about 20 % on a
threshold-search deck, and is not used in the testbench.

The runs are in /work/runs/lane/long_final and /work/runs/lane/short_final (commands) and
/work/runs/lane/long_typical and /work/runs/lane/tr1 (earlier lane transients).

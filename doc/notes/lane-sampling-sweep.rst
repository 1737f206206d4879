Lane sampling sweep
===================

The lane testbench now takes its CTLE boost code, threshold (h1) code, trim codes and
sampling delay from a training run of ``rx_logic`` on the link model of its corner
(rx_lane, Codes). Before that, fixed values were picked at the typical corner from the
runs below, and the sweep remains a make target for hand study of the sampling delay and
the codes.

==========  =====  =======  ==========  ====
Channel     Boost  h1 code  Delay (ps)  Trim
==========  =====  =======  ==========  ====
long        3      -3       650         0
short       1      -3       600         0
==========  =====  =======  ==========  ====

The sampling delay is the time from a transmitter bit boundary to the rising ``ckp``
crossing, modulo the 1.6 ns clock period. The slicer clock follows ``ckp`` by about
0.8 ns at typical. A negative h1 code sets the threshold DAC sign, which moves the +h1
slicer's threshold below zero and the -h1 slicer's above. The trims are zero at every
slicer because the typical corner carries no mismatch, and the thresholds measured at
code 0 lie within 0.3 mV of zero.

Method
------

Each lane run records the slicer-input differential. Its ``results.json`` holds a scan in
which every sampling edge is moved by -400 to +350 ps in 50 ps steps, the record is
resampled, the slicer is chosen by the previous transmitted bit, and the eye is taken as
in the lane figure. Kickback at the moved edges is not simulated, so the scan ranks
sampling delays and h1 codes, and a run at the chosen values gives the figure.

The scan eyes below are taken against the thresholds measured at code 0 (boost 3, long
channel, the threshold search of the long_typical run), moved by the code times a step. The step
was first taken as the slicer's mean threshold step of 4.37 mV (slicer, thdac and trimdac
first cut, Results), which ranked the long-channel codes. The lane run at code -3 then
measured ±27.3 mV, a step of 9.1 mV at small codes, which was used for the short channel.

Runs
----

The sweep is ``make lane-sweep``. It runs ``benches/lane_sweep.py``, which calls
``python3 benches/lane.py --channel <channel> --corner typical --boost <boost> --h1-code
<code> --clock-delay-ps <delay> --compare <bits> --parameters tests/cases/link_typical.json
--rundir build/runs/sweep/<run>`` for every row below. Each run still trains the logic, on
the committed typical parameter set instead of fresh block simulations, and takes only its
trim codes from that training. The sweep writes ``doc/tables/lane-sampling-sweep.rst``
from the runs' ``results.json`` files: one line a run with its figures and thresholds, and
the scan of each run (eye, main cursor and h1 against the sampling delay). ``--only`` runs
some rows, and ``--table-only`` writes the table from the run folders as they are, marking
a row without results as not run.
All figures are from the schematic.

============  =======  =====  =======  ==========  ====  ==============================
Run           Channel  Boost  h1 code  Delay (ps)  Bits  First made as
============  =======  =====  =======  ==========  ====  ==============================
long_boost2   long     2      0        400         48    sweep_boost2 (h1 code 10)
long_boost3   long     3      0        400         48    tr1 (h1 code 10, 127 bits)
long_code0    long     3      0        600         127   long_typical
long_final    long     3      -3       650         127   long_final
short_boost0  short    0      0        400         48    sweep_short_boost0
short_boost1  short    1      0        400         48    sweep_short_boost1
short_final   short    1      -3       600         127   short_final
============  =======  =====  =======  ==========  ====  ==============================

The tables of this note come from the first runs, made with the same command on earlier
versions of the lane testbench. Their records are not in the repository, so the tables here
stand as their record. The two long-channel runs at h1 code 10 were scanned against the
code-0 thresholds and now run at code 0. The first two runs and the short-channel sweep
runs were made before the threshold search drove the slicer inputs directly, and the two
short-channel sweep runs simulated the lane transient alone.

First runs and their results:

==================  =======  =====  =======  =====  ====  ======  ======
Run                 Channel  Boost  h1 code  Delay  Bits  Errors  Eye
==================  =======  =====  =======  =====  ====  ======  ======
tr1                 long     3      10       400    127   0       scan
sweep_boost2        long     2      10       400    48    0       scan
long_typical        long     3      0        600    127   0       503 mV
long_final          long     3      -3       650    127   0       525 mV
sweep_short_boost1  short    1      0        400    48    0       scan
sweep_short_boost0  short    0      0        400    48    0       scan
short_final         short    1      -3       600    127   0       658 mV
==================  =======  =====  =======  =====  ====  ======  ======

Of the sweep, only long_final has been run again with the present testbench, whose
threshold search now runs in the lane's own transient. That run was ``python3
benches/lane.py --channel long --corner typical``, whose fixed codes were then
those of long_final. It carried 127 bits without error with a 524.3 mV eye against 525 mV in the
first run, and its thresholds at code -3 lie between ±24.5 and ±25.5 mV against ±27.3 mV
from the earlier search in separate chains. ``doc/tables/lane-sampling-sweep.rst`` was
written from it with ``python3 benches/lane_sweep.py --table-only``. The other six rows,
about 2 CPU hours, have not been rerun, and the table marks them as not run. The h1-code
tables below rest on the estimated threshold step and are not part of the generated table,
which holds only measured thresholds.

Long channel
------------

Scan eye (mV) at h1 code 0 against the sampling delay, with the fitted main cursor and h1
of the boost-3 record:

==========  =======  =======  =============  ===========
Delay (ps)  Boost 2  Boost 3  Main, b3 (mV)  h1, b3 (mV)
==========  =======  =======  =============  ===========
300         86       45       171            115.5
350         195      180      203            81.8
400         282      295      231            53.0
450         335      360      234            28.4
500         407      450      263            12.8
550         446      513      283            -0.7
600         446      514      294            -10.8
650         444      510      299            -17.8
700         443      502      300            -21.7
750         442      489      297            -23.4
==========  =======  =======  =============  ===========

Boost 3 gives the larger eye, with the best delays from 550 to 700 ps, where h1 has
turned negative. Scan eye (mV) of the boost-3 record against the h1 code near the best
delays, with a 4.37 mV step:

=======  ======  ======  ======  ======
h1 code  550 ps  600 ps  650 ps  700 ps
=======  ======  ======  ======  ======
-4       486     531     545     537
-3       495     539     536     528
-2       504     532     528     520
-1       513     523     519     511
0        513     514     510     502
1        504     506     501     493
2        495     497     493     485
=======  ======  ======  ======  ======

Code -3 at 650 ps was taken, inside the plateau of the table and short of -4, which rests
most on the estimated step. The run at those values (long_final) carried 127 bits without
error with a 525 mV eye, against 503 mV at code 0 and 600 ps (long_typical).

Short channel
-------------

Scan eye (mV) of the short channel, h1 codes 0 and -3 with the 9.1 mV step:

==========  =============  ==============  =============  ==============
Delay (ps)  Boost 0, h1 0  Boost 0, h1 -3  Boost 1, h1 0  Boost 1, h1 -3
==========  =============  ==============  =============  ==============
350         392            337             604            590
400         543            598             604            658
450         519            574             570            625
500         552            606             605            660
550         562            616             614            669
600         564            618             614            669
650         565            604             611            666
700         565            552             608            663
750         567            524             606            661
==========  =============  ==============  =============  ==============

Both boost codes over-equalise the short channel, with h1 between -30 and -150 mV at
the best delays, so a negative h1 code helps. Boost 1 with code -3 at 600 ps was taken,
and the run at those values (short_final) carried 127 bits without error with a 658 mV
eye.
Only codes 0 and -3 were scanned with a measured step, and boost codes 2 and 3 were not
run on the short channel.

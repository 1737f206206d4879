.. Written by benches/lane_sweep.py (make lane-sweep) from the lane runs at typical.

Runs
----

============  =======  =====  =======  ==========  =======  ======  ========  ==========  ==========  =========  =========
Run           Channel  Boost  h1 code  Delay (ps)  Bits     Errors  Eye (mV)  evenp (mV)  evenm (mV)  oddp (mV)  oddm (mV)
============  =======  =====  =======  ==========  =======  ======  ========  ==========  ==========  =========  =========
long_boost2   long     2      0        400         not run
long_boost3   long     3      0        400         not run
long_code0    long     3      0        600         not run
long_final    long     3      -3       650         127      0       524.3     -24.52      24.92       -25.49     24.89
short_boost0  short    0      0        400         not run
short_boost1  short    1      0        400         not run
short_final   short    1      -3       600         not run
============  =======  =====  =======  ==========  =======  ======  ========  ==========  ==========  =========  =========

Scan of long_final
------------------

==========  ========  =========  =======
Delay (ps)  Eye (mV)  Main (mV)  h1 (mV)
==========  ========  =========  =======
250         -173.9    131.9      158.2
300         -22.2     167.8      120.1
350         115.0     200.1      85.7
400         233.2     227.8      56.2
450         330.7     250.5      31.9
500         406.6     267.9      13.0
550         461.9     280.3      -0.7
600         500.8     288.6      -10.3
650         524.3     293.0      -16.1
700         508.2     278.9      -18.8
750         538.3     293.7      -21.3
800         522.9     293.6      -23.8
850         480.8     282.7      -23.8
900         407.4     262.1      -22.7
950         299.9     233.1      -21.3
1000        160.1     197.2      -19.8
==========  ========  =========  =======

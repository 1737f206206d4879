Extracted device merging
========================

Magic extracts every unit of the DFE core's DAC arrays as a device of its own, where the schematic gives one device with m. ngspice evaluates every PSP device at every Newton iteration, so the extracted core cost far more than its schematic (Design review of the architecture, review of the drawn phase and the trained lane). The benches that simulate the sign-off netlist now include a copy in which exactly parallel devices are merged.

Merging
-------

``enatrim/parallel.py`` reads the netlist, joins continuation lines and merges within each subcircuit. Kit devices of one model with the same nodes in the same order and the same parameters become the first of them, with m equal to the sum of their m. Capacitors between the same two nodes become one capacitor of the summed value. Devices that differ in one node, in the order of their nodes (drain and source swapped) or in one parameter (as, ad, ps, pd included) stay apart. Resistors are passed through unchanged. A card or element that the module does not read, an unbalanced brace or quote, an inline comment, a missing ``.ends`` or an m that is not a number raises an error, and the bench then fails.

Only the MOS devices and cap_cmim are merged. The kit's subcircuits for these pass m on to every element inside. ``tests/test_parallel.py`` checks this in ngspice against separate units for the low and high voltage MOS devices and for cap_cmim. Merging cannot hide a layout fault, because a unit on another net or with another geometry stays a device of its own.

Mismatch
--------

Merging is exact without mismatch only. Under the kit's mismatch sections every instance draws its own width, length, threshold and mobility deviations. A merged device draws one set for all its units, so its width and length deviations no longer average over the units. A bench whose header loads a mismatch section (``_mismatch``, ``_mm`` or ``_stat``) therefore includes the netlist as extracted. The offset bench's mismatch samples gain nothing from the merge, and their figures do not change. The first sample of ``signoff sim signoff/lane.toml offset --corner typical --samples 2`` was checked to include the extraction unmerged and was then stopped.

Hook in the benches
-------------------

``setup_from`` in ``benches/phase.py`` (resolve and offset benches) and in ``benches/lane.py`` (both lane benches) writes ``cells.merged.spice`` into ``$SIGNOFF_DIR`` and includes it in place of ``$SIGNOFF_NETLIST``. Hand runs on ``build/netlist`` are unchanged. The model bench includes no extracted cell. Its netlist of schematics comes out of the merge unchanged, so it has no hook.

Device counts
-------------

Counted with ``python3 -m enatrim.parallel build/extracted/dfe_core.spice <copy>`` after ``signoff extract signoff/dfe_phase.toml dfe_core``.

=================================  ===========  ========
Extracted dfe_core                 As drawn     Merged
=================================  ===========  ========
MOS instances                      1476         864
sum of m over the MOS              1476         1476
cap_cmim instances                 4            1
capacitors (C)                     3404         3404
resistors (R and kit resistors)    12           12
=================================  ===========  ========

The schematic holds 792 MOS. signoff already writes one capacitor for each pair of nodes, so no capacitor merges. Of the 864 MOS, 56 more would pair up with drain and source exchanged. They are not merged, because that needs the model to be symmetric in source and drain, which was not checked.

CPU time and figures
--------------------

The whole bench, ``/usr/bin/time -v signoff sim signoff/dfe_phase.toml resolve --corner typical``, both runs with an empty deck cache and the machine at a load of 6 to 11 on 8 cores:

=====================================  ========  ========
Resolve bench, typical                 As drawn  Merged
=====================================  ========  ========
user and system time                   673.9 s   507.2 s
delay_ps                               472.9     472.9
=====================================  ========  ========

The bench's phase decks were also run by hand with ``ngspice -b deck.sp`` under ``/usr/bin/time -v`` on one thread, each deck once with the extraction as drawn and once merged. The decks of slow and fast came from ``signoff sim signoff/dfe_phase.toml resolve --corner slow`` (and ``fast``), and the merged hand runs gave the bench's own output to the last byte.

=======  =======  ========  ========  ======  =====================  =====================
Corner   h1 code  As drawn  Merged    Change  Worst delay, as drawn  Worst delay, merged
=======  =======  ========  ========  ======  =====================  =====================
typical  -31      179.0 s   115.6 s   -35 %   471.28 ps              471.28 ps
slow     -19      175.8 s   136.6 s   -22 %   677.15 ps              678.78 ps
slow     0        128.5 s   94.3 s    -27 %   683.53 ps              683.53 ps
fast     -3       190.4 s   119.9 s   -37 %   339.65 ps              339.65 ps
fast     -31      194.8 s   123.5 s   -37 %   337.70 ps              337.71 ps
=======  =======  ========  ========  ======  =====================  =====================

The bench's figure (the worst of both codes) is the same at every corner: 472.9, 683.5 and 339.7 ps. Thresholds agree exactly and case delays to 0.013 ps, except in two places.

* At slow and h1 code -19 one bisection level lay 0.2 mV from the p slicer's threshold, and the slicer had not decided at the sampling instant (outputs at 0.14 and 0.11 V as drawn, 0.09 and 0.16 V merged). The two runs read it differently, so the threshold moved by one resolution step (-48.10 against -47.61 mV), and the case delays of that code moved by up to 1.6 ps.
* At typical and h1 code -3 one case delay moved by 0.12 ps (462.53 against 462.41 ps).

The equations are the same, but the sums are formed in another order. Every deck kept its number of time points, and at most 365 of about 4500 points moved, by up to 43 fs. The mux output latch, which is bistable before the first clock edge, came out of the operating point in the other state in four of the six decks. The first decision overwrites it, well before the measured cases. While a search decision close to a threshold resolves, the mux outputs of the two runs differ by up to 65 mV at fast and 150 mV at slow.

Lane
----

The lane's netlist holds the extracted core once and the lane instantiates it in both phases, so merging takes the lane from 2952 extracted MOS to 1728. ``/usr/bin/time -v signoff sim signoff/lane.toml lane_long --corner typical`` was run once with the merge and once without it (the hook left out of ``benches/lane.py`` for that run alone). The lane session's CPU time is the bench's own ``cpu user s`` line. The run without the merge took its block decks from the deck cache that the first run had filled, so only the session is compared.

==========================================  ========  ========
Long-channel lane, typical                  As drawn  Merged
==========================================  ========  ========
lane session, user time                     1208 s    827 s
per UI of data (160 UI)                     7.6 s     5.2 s
errors, bits                                0, 127    0, 127
eye_mv                                      261.2     261.2
latency_ui                                  10.31     10.31
energy_pj                                   7.31      7.31
model_error_pct                             0.6       0.6
model_eye_mv                                262.7     262.6
==========================================  ========  ========

The session costs 32 % less. The four slicer thresholds that the lane measures moved by up to 0.04 mV, and the model's eye, which is taken at those thresholds, moved from 262.668 to 262.648 mV, across a rounding boundary of the printed figure. The lane benches at slow and fast and the short channel were not run.

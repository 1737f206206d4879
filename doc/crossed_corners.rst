Crossed corners
===============

The locked corners pair the slow process with low supply and heat, and the fast process with high supply and cold. The specification's ranges (1.2 V ±5 %, -40 to 105 °C, the kit's process corners) also allow the crossings below, which no locked corner reaches. They are defined once, as ``CROSSED`` in ``enatrim/spice.py`` beside the locked corners, and ``enatrim.spice.header`` accepts their names. They are not sign-off corners, and CI does not run them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply (V)
     - Temperature (°C)
     - rppd, MIM, HBT
   * - slow_cold
     - ss
     - 1.14
     - -40
     - wcs
   * - fast_hot
     - ff
     - 1.14
     - 105
     - bcs
   * - slow_bcs
     - ss
     - 1.14
     - 105
     - bcs
   * - fast_wcs
     - ff
     - 1.26
     - -40
     - wcs
   * - skew_sf
     - sf
     - 1.2
     - 27
     - typ
   * - skew_fs
     - fs
     - 1.2
     - 27
     - typ

The diode models follow the MOS corner (tt for sf and fs).

Running
-------

``make crossed-corners`` runs every block deck in ``benches/`` at its crossings, one run folder a run under ``build/runs/crossed/<bench>_<crossing>``, two ngspice processes at a time, and writes ``doc/crossed_corners.csv``. ``CROSSED_BENCHES=a,b`` and ``CROSSINGS=c,d`` narrow a run, and the rows of a narrowed run replace their own rows in the table and keep the others. The command exits non-zero when any run of it failed. After a rule changes, ``python3 -m enatrim.crossed --rejudge`` judges the table again from the logs kept in the run folders, and ``--merge TABLE ...`` joins the tables of runs made apart. With ``--stale BENCHES`` a merge also marks every row of the table that no merged table replaces. The rows of the named benches are kept as carried from an earlier run, and every other such row becomes a failure marked as not rerun, without figures.

Every deck runs at slow_cold, fast_hot, slow_bcs and fast_wcs, except ``term_powerup``, which runs at slow_cold only. The skewed crossings are run on the decks of blocks with CMOS gates and latches on their signal path: ``clkbuf_phase``, ``clkmux_delay``, ``slicer_resolve``, ``pd_flags``, ``dfemux_select``, ``dfe_phase_hold`` and ``deser_word``. ``ctle_headroom`` writes its DC sweep to a file, and the runner takes its figures from that file with the functions of ``make ctle-headroom``. One deck is not run at the crossings, because its block's shortest deck is: ``pd_select`` (the pd runs ``pd_flags``, and the two-phase select deck runs at the locked corners through ``make pd-flags``).

Table
-----

.. list-table::
   :header-rows: 1

   * - Column
     - Content
   * - bench, crossing
     - deck name and crossing
   * - ran
     - yes, yes (earlier run, netlist unchanged), timed out, or no with the reason
   * - result
     - pass or fail
   * - misses
     - every rule missed, every figure not printed or not a finite number, and "no clean finish" where ngspice stopped with an error or a non-zero exit
   * - figures
     - the deck's main figures as it prints them, in its own units
   * - note
     - the design note or pending row that covers a failure

A run passes only when ngspice finished cleanly, every listed figure was printed as a finite number, and every rule below held. The decks that print their own verdict (``pd_flags_failures``, ``select_hold_ok``, ``hold_ok``, ``pattern_ok``, ``rest_ok``, ``word_errors``, ``unresolved``, ``both``, ``meas_failed``) are judged on it.

.. list-table::
   :header-rows: 1

   * - Deck
     - Rule
     - Source
   * - bias_dc
     - ``ibias_headroom_v`` (vdd less the ibias input) at least 0.45 V
     - Enatrim architecture, Blocks and ports
   * - rx_esd_cap
     - ``esd_cap_ff`` at most 200 fF
     - the specification's 200 fF of pad and ESD
   * - ctle_ac
     - ``ctle_ocm_v`` from 0.70 to 1.05 V
     - DFE phase, Ports (slicer input common mode)
   * - term_powerup
     - ``term_cm_error_mv`` at most 1 mV
     - Enatrim architecture, Training sequence
   * - clkbuf_phase
     - ``duty_pct`` from 48 to 52 %, ``skew_ps`` within ±20 ps, ``cph_step_min_ps`` above 0
     - Enatrim architecture, Blocks and ports and Budgets
   * - clkmux_delay
     - ``late_step_min_ps`` above 0
     - a monotonic late code
   * - slicer_resolve
     - ``resolve_20mv_ps`` at most 560 ps
     - the slicer's share of the 700 ps in Enatrim architecture, Budgets
   * - slicer_threshold
     - ``trim_range_mv`` at least 80 mV, ``trim_step1_mv`` at most 2.5 mV
     - Enatrim architecture, Blocks and ports
   * - ctle_headroom
     - ``headroom_mv`` (the lowest vds - vdsat of the pair and tails from -0.5 to +0.5 V of input) at least 30 mV
     - Enatrim architecture, Blocks and ports, which states it for the slow corners
   * - ctle_slicer_timing
     - each slicer's op and on rise 32 or 33 times together (one decision a clock)
     - the deck

Results
-------

All figures come from the schematics through ``python3 -m enatrim.crossed``, the command behind ``make crossed-corners``, on the blocks as merged with the steered threshold and trim DACs, the pd with its own enables and the CTLE with its tail reference from rsil. The clkbuf_phase rows come from the earlier clock buffer, before the differential first stage and the phase interpolator, with five cph bits on its two-cell line, except at slow_cold, where the present clock buffer was run with ``make crossed-clkbuf-slow-cold``. The runner was started in narrowed parts of at most two ngspice processes, each writing its own table, and the parts were joined into ``doc/crossed_corners.csv`` with ``--merge`` and ``--stale bias_dc,rx_esd_cap,term_powerup,dfemux_select,deser_word``, which judges every new row again from its log. Every figure of a run is in that table.

Of the 71 rows, 57 were run on the present blocks and finished cleanly (5 of them fail a rule), 1 was run on the present blocks and failed without a clean finish (clkbuf_phase at slow_cold), 5 come from the earlier clock buffer (clkbuf_phase at the other crossings), 8 are carried from the previous run, and 0 were not rerun. The four bias_dc rows were run again alone after the bias repair with ``python3 -m enatrim.crossed --benches bias_dc``, the command behind ``make crossed-corners CROSSED_BENCHES=bias_dc``, which replaced only those rows.

.. list-table::
   :header-rows: 1

   * - Deck
     - slow_cold
     - fast_hot
     - slow_bcs
     - fast_wcs
     - skew_sf
     - skew_fs
   * - bias_dc
     - pass
     - pass
     - pass
     - pass
     -
     -
   * - rx_esd_cap
     - pass
     - pass
     - pass
     - pass
     -
     -
   * - ctle_ac
     - pass
     - pass
     - pass
     - pass
     -
     -
   * - ctle_pulse
     - pass
     - pass
     - pass
     - pass
     -
     -
   * - term_powerup
     - pass
     -
     -
     -
     -
     -
   * - clkbuf_phase
     - fail
     - pass (earlier clkbuf)
     - pass (earlier clkbuf)
     - pass (earlier clkbuf)
     - pass (earlier clkbuf)
     - pass (earlier clkbuf)
   * - clkmux_delay
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - slicer_resolve
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - slicer_threshold
     - fail
     - fail
     - fail
     - fail
     -
     -
   * - ctle_slicer_timing
     - pass
     - pass
     - pass
     - pass
     -
     -
   * - ctle_headroom
     - pass
     - fail
     - pass
     - pass
     -
     -
   * - pd_flags
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - dfemux_select
     - pass
     - pass
     - pass (earlier)
     - pass (earlier)
     - pass (earlier)
     - pass (earlier)
   * - dfe_phase_hold
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - deser_word
     - pass
     - pass
     - pass (earlier)
     - pass (earlier)
     - pass (earlier)
     - pass (earlier)

An empty cell is a crossing that the deck is not run at. "(earlier)" marks a row carried from the previous run of the crossed corners, and "(earlier clkbuf)" a row run on the clock buffer before the phase interpolator and not rerun on the present one. The decks of dfemux, srlatch and deser, whose schematics and decks have not changed since, were rerun at slow_cold and fast_hot only, with the same results.

Failures
--------

.. list-table::
   :header-rows: 1

   * - Deck
     - Crossings
     - Figure
     - Status
   * - clkbuf_phase
     - slow_cold
     - with the phase interpolator no rising clk_cal edge in any of the 128 windows (every cph code at both qsel settings), and a clk_i duty cycle of 56.2 % with 98.1 ps of skew
     - not mended, so the offset step cannot trim at slow_cold (pending rows clkbuf_interpolator_checks and clkbuf_slow_cold_duty)
   * - pd_flags
     - slow_cold
     - four of the ten reads failed, because a decision 200 ps after clk_late left its late flag clear
     - mended: late stacks at 1 µm, every read passes at every crossing and at the three locked corners (note pd late flags at slow and cold)
   * - ctle_headroom
     - fast_hot
     - pair vds - vdsat -69 mV at 0.5 V of input, against at least 30 mV, which the architecture states for the slow corners
     - not mended (note CTLE pair headroom at fast and hot)
   * - slicer_threshold
     - slow_cold, fast_hot, slow_bcs
     - first trim step 3.17, 3.42 and 3.78 mV, against at most 2.5 mV
     - the trim DAC's step miss at the locked corners (note trim DAC steering)
   * - slicer_threshold
     - fast_wcs
     - trim range 51.3 mV, against at least 80 mV (49.9 mV in the same deck at the locked fast corner)
     - not mended, the deck's DAC reference is in question (note slicer threshold deck range at fast)
   * - bias_dc
     - slow_cold, slow_bcs, fast_hot
     - ibias headroom 0.140, 0.246 and 0.447 V, against at least 0.45 V
     - mended: a plain input diode with a cascoded copier, headroom at least 0.756 V at every crossing and at the three locked corners (note bias input headroom at the crossed corners)

The pd case stays in the table. ``make crossed-corners CROSSED_BENCHES=pd_flags CROSSINGS=slow_cold`` reruns it, and ``make pd-flags`` runs the pd decks at the locked corners. After the pd change ``clkmux_delay`` and ``dfe_phase_hold``, which hold the pd, were run at every crossing that the table shows as run. ``dfe_phase_hold`` and ``clkmux_delay`` were not rerun at the locked corners.

The clkmux passed at every crossing that was run. Its latest clk_late edge is 585.5 ps after clk_s at slow_cold, against 800 ps. The slicer resolves 20 mV in at most 398 ps (slow_bcs), against 560 ps.

The DC operating point of ``dfe_phase_hold`` converged at every crossing that was run, slow_cold included, with the new pd. The lane was not run at any crossing.

Two blocks that stopped working at slow_cold in the previous run were mended then, and their cases stay in the table: the clkbuf (clk_i duty 38.4 %, note clkbuf duty cycle at slow and cold) and the clkmux (no clk_late edge at late code 15, note clkmux late code at slow and cold). ``make crossed-clkbuf-slow-cold`` and ``make crossed-clkmux-slow-cold`` rerun them. The clkbuf with the phase interpolator fails at slow_cold again (see Failures).

Figures without a rule
----------------------

Some figures that no rule holds moved at the crossings.

- On the earlier clock buffer, with five cph bits, the largest cph step was 10.1 ps at slow_cold, against 10.0 ps at the slow corner, and the cph range shrank to 155 ps at fast_hot, where code 31 put clk_cal 425 ps after clk_i. The short channel's preamble crossings at the fast corner (627 to 662 ps) were out of its reach there as well (note clkbuf cph step).
- On the earlier clock buffer clk_cal's duty cycle lay between 46.4 % (slow_cold, code 0) and 51.6 % (skew_sf, code 31), and the line before it had given 32.8 % at fast_hot. With the phase interpolator clk_cal does not toggle at slow_cold.
- ``slicer_resolve`` (a slicer with its two DACs) draws 849 µW at slow_cold at zero input, against 69 µW before the steered DACs, because the bit currents now flow in both clock halves.
- ``bias_dc`` keeps at least 39 mV of vds - vdsat on every mirror device (``sat_min_mv``, a diode-connected device at fast_hot) and its references come up within 1.2 µs of a 1 µs supply ramp (``startup_us``).
- The CTLE output common mode lies between 0.88 V (fast_hot) and 1.01 V (fast_wcs), and the CTLE draws 1.63 mA (slow_cold) to 2.46 mA (fast_wcs). The code-3 pulse peak is lowest at slow_bcs (172.5 mV).

What did not run
----------------

These rows are carried from the previous run, whose decks and schematics have not changed:

- ``dfemux_select`` at slow_bcs, fast_wcs, skew_sf, skew_fs
- ``deser_word`` at slow_bcs, fast_wcs, skew_sf, skew_fs

The clock buffer with the phase interpolator was run at slow_cold only. Its ``clkbuf_phase`` rows at fast_hot, slow_bcs, fast_wcs, skew_sf and skew_fs come from the earlier clock buffer, and ``make clkbuf-mismatch`` was not run on it.

``dfe_phase_hold`` and ``clkmux_delay``, which hold the pd, were not rerun at the locked corners after the pd change. ``pd_select`` was run at the locked corners only (``make pd-flags``).

Caveats
-------

The slicer decks (``slicer_resolve``, ``slicer_threshold``) choose their input common mode from the supply (0.70 V at 1.14 V, 1.05 V at 1.26 V). At the crossings this is not the CTLE's output common mode, which ``ctle_ac`` prints as ``ctle_ocm_v``, so the slicer figures there hold at the common mode of the deck. ``term_powerup`` releases pre after the logic's default reset count with the transmitter common mode at 0 V, 0.6 V and vdd, as at the locked corners, and its row was run again alone after that change.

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

``make crossed-corners`` runs every block deck in ``benches/`` at its crossings, one run folder a run under ``build/runs/crossed/<bench>_<crossing>``, two ngspice processes at a time, and writes ``doc/crossed_corners.csv``. ``CROSSED_BENCHES=a,b`` and ``CROSSINGS=c,d`` narrow a run, and the rows of a narrowed run replace their own rows in the table and keep the others. The command exits non-zero when any run of it failed. After a rule changes, ``python3 -m enatrim.crossed --rejudge`` judges the table again from the logs kept in the run folders, and ``--merge TABLE ...`` joins the tables of runs made apart.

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
     - yes, timed out, or no with the reason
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

All figures come from the schematics through ``python3 -m enatrim.crossed``, the command behind ``make crossed-corners``. It was run in narrowed parts, each writing its own table, and the parts were joined with its ``--merge`` option, which judges every row again from its log. Every figure of a run is in ``doc/crossed_corners.csv``. All 67 runs finished. The pass and fail of each run:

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
     - fail
     - fail
     - fail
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
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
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
     - pass
     - pass
     - pass
     - pass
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
     - pass
     - pass
     - pass
     - pass

An empty cell is a crossing that the deck is not run at.

Two blocks stopped working at slow_cold and were mended. Each deck of a mended block was rerun at every crossing and at the three locked corners, and the cases stay in the table. ``make crossed-clkbuf-slow-cold`` and ``make crossed-clkmux-slow-cold`` rerun them.

.. list-table::
   :header-rows: 1

   * - Block
     - Failure at slow_cold
     - Fix
     - Note
   * - clkbuf
     - clk_i duty 38.4 %, skew -192 ps
     - cross-coupled inverters between the complementary chains, duty 49.8 % and skew -9.2 ps after
     - clkbuf duty cycle at slow and cold
   * - clkmux
     - no clk_late edge at late code 15
     - smaller late-cell unit, code 15 at 579 ps after
     - clkmux late code at slow and cold

The failures that remain are in blocks not changed here.

.. list-table::
   :header-rows: 1

   * - Deck
     - Crossings
     - Figure
     - Covered by
   * - bias_dc
     - slow_cold, slow_bcs, fast_hot
     - ibias headroom 0.140, 0.246 and 0.447 V against at least 0.45 V
     - note bias input headroom at the crossed corners
   * - slicer_threshold
     - slow_cold, fast_hot, slow_bcs, fast_wcs
     - first trim step 8.9, 13.7, 11.4 and 13.2 mV against at most 2.5 mV
     - note trim DAC first step, the same miss as at the locked corners

The DC operating point of every deck that holds a DFE phase (``dfe_phase_hold``) converged at slow_cold, and its hold, pattern and rest checks passed there. The failing operating point seen on the lane at slow_cold was not reproduced by the block decks, and the lane was not run at any crossing.

Some figures that no rule holds moved at the crossings. The clk_cal duty cycle at cph 31 fell to 32.8 % at fast_hot, where the slicers evaluate for about 520 ps during calibration. clk_q lies 89 to 132 degrees after clk_i over the crossings, which the cph search absorbs. The CTLE output common mode lies between 0.79 V (fast_hot) and 0.97 V (fast_wcs), and the CTLE draws 1.76 mA at slow_cold against its 2 mA. The ``dfe_phase_hold`` runs at slow_cold, fast_hot and slow_bcs and the ``clkbuf_phase`` runs at slow_cold, fast_hot, slow_bcs and the locked corners were made before the clkmux change, which moves only clk_late in those decks.

Caveats
-------

The slicer decks (``slicer_resolve``, ``slicer_threshold``) choose their input common mode from the supply (0.70 V at 1.14 V, 1.05 V at 1.26 V). At the crossings this is not the CTLE's output common mode, which ``ctle_ac`` prints as ``ctle_ocm_v``, so the slicer figures there hold at the common mode of the deck. ``term_powerup`` releases pre after 209.7 µs, as at the locked corners.

Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan.
Each finding below is a case worked through the plan that failed. The plan was fixed and no requirement was eased.
The last column names the testbench or run that covers the finding, or says that it is not built yet or missed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Each phase's calibration clock lay 90 degrees after its own data clock. The 1100 crossings are 2 UI apart,
       so one phase sampled the middle of 11 and 00 (100 to 350 mV), never saturated and kept its raw offset
       without a flag.
     - serious
     - All four slicers take one calibration clock clk_cal. The logic sets qsel (clk_q or clk_qb) from the
       preamble read on the data clocks.
     - Logic bench cases preamble_even and preamble_odd on the link model, and the offset
       bench (``benches/offset.py``).
   * - 2
     - The residue s at the calibration clock was unbounded. One RC-CR branch is only 45 degrees from its input,
       and the RC spread moves it further, so a saturation code could fall outside the trim range and a coarse
       step could jump over a narrow window.
     - serious
     - Data and calibration clocks come from the two branches of one polyphase fed by a band-limited receiver.
       The residue must stay at or below 30 mV at every corner on both channels. Trim range at least 80 mV at
       the weakest corner, LSB at most 2.5 mV at the strongest. Coarse hands over to fine when the vote changes
       sign.
     - clkbuf phase bench at three corners and the trim DAC range bench at three corners (first cut). The
       model's residue per cph code is in the model bench's block simulations, and the short channel's best residue
       is listed while it exceeds 30 mV.
   * - 3
     - The slicer outputs rest low and pulse high, but the SR latch was a NAND latch, which holds only while
       both inputs are high. Every bit read as 1.
     - serious
     - NOR SR latch. The rest level of every return-to-zero port is stated.
     - DFE-phase hold bench (decision held through the reset half) and the PRBS rows.
   * - 4
     - The sequencer could not tell when the preamble ended, so calibration could run on PRBS7 or the search on
       the preamble.
     - serious
     - The offset step lasts exactly 4000 word clocks with every state machine frozen once done. A lock step
       waits for 16 error-free PRBS7 words, with a time-out and a flag.
     - Logic bench cases long_preamble, lock_retry, settle_positive and settle_negative (``make logic``).
   * - 5
     - Tracking saw only which output fired, so an offset step in an open eye changed nothing, and 1100 or 1010
       traffic walked every trim to its end.
     - serious
     - Late flags on clk_late carry the timing of decisions, and the filter votes only on reads that hold both
       a selected one and a selected zero.
     - Logic bench cases with 1100 and 1010 during tracking (trims hold). The case with a 20 mV offset step
       fails, because one late-code step is as large as the decision-time change the step makes; it is a listed
       miss.
   * - 6
     - The phase-detector enable was the mux select alone, so during calibration each detector counted one
       crossing type and the search settled at +s.
     - minor
     - en = cal or (track and sel).
     - ``make pd-flags`` and the offset bench (``benches/offset.py``).
   * - 7
     - The centre tap's 3.2 kOhm Thevenin resistance and the 100 nF board coupling gave a 0.64 ms common-mode
       time constant, so training ended with the input common mode at 0.16 V.
     - serious
     - rx_term precharges its centre tap through a low resistance while pre is high, and the reset step lasts
       a register-set count (32768 word clocks by default).
     - Termination power-up bench from a discharged start at three corners (make term-powerup).
   * - 8
     - The CPU budget was 1.5 to 2.5 times low.
     - serious
     - Budget 130 to 200 CPU minutes. A CTLE and slicer deck is timed first and the lane length set from it,
       offsets are bisected inside one ngspice session and longer sweeps are make targets.
     - CTLE and slicer timing deck, and the lane's CPU time per simulated bit.
   * - 9
     - Each DAC's current is its input-referred range times the slicer pair's transconductance, so the DACs
       alone exceeded their power line, and the trim DAC ran through the precharge devices during reset.
     - minor
     - Both DACs carry current only while the slicer evaluates. The slicer line is 1.5 mW.
     - Energy row.
   * - 10
     - The rsil spread moves the slicer input common mode from about 1.05 V (fast, cold) to 0.70 V (slow, hot),
       and the DAC steps move with it.
     - minor
     - The slicers and DACs are designed over that range, and the trim range is set at the weakest corner.
     - Slicer threshold bench at three corners.

Second review
-------------

A second reading of the plan and the specification found five more cases. None was simulated by the reviewers.
Each was checked here with the shortest run that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - After the long channel the 1100 preamble is nearly a sine, and its crossing is not at the fixed 90 degree
       clock. The residue s at clk_cal can exceed the trim range, so every slicer is flagged with no offset.
       The preamble residue bench shows it: s is small at 90 degrees only when clk_i sits exactly at the pulse
       centre, and the crossing moves 1.4 mV/ps (long) to 6 mV/ps (short), so 20 ps of data-clock error
       on the long channel already exceeds 30 mV.
     - serious
     - clkbuf delays clk_cal after the qsel choice by a 5-bit code (cph), so that with qsel every phase of the
       period can be reached. The logic must step cph until both saturation codes lie inside the trim range.
     - Preamble residue bench (``benches/preamble_residue.py``): with the final delay line the best code gives
       3.6 mV (short, typical) and 23.4 mV (long, slow). The step can still exceed the span within 30 mV at the
       slow corner, which is listed. The stepping logic is in rx_logic (logic bench cases crossing_low_end and
       crossing_high_end).
   * - 12
     - The h1 search tried only 0 to 150 mV, so a clipped error-free range ranked boost codes wrongly and its
       middle was a wrong threshold. The lane at typical confirms that the CTLE over-equalises and needs a
       negative h1.
     - serious
     - The threshold DAC is signed (sign and 5 bits). The search must rank boost codes by the full error-free
       width and never take the middle of a range clipped by the DAC.
     - Logic bench cases search_long, search_short and search_no_code (``make logic``).
   * - 13
     - One fixed clk_late delay suits one overdrive only, so tracking would see no late decision on one
       channel and only late decisions on the other. The slicer's decision time at 100 mV of overdrive spans
       154 to 296 ps over the corners.
     - serious
     - clkmux sets the clk_late delay by a 7-bit code (four coarse bits and three fine bits of about 2.6 ps at
       typical), and the logic holds it where only some selected decisions are late, with a search whose step
       halves at every turn.
     - Late-clock coverage table (slicer resolve and clkmux delay benches at three corners), and the logic
       bench cases late_from_early, late_from_late and offset_step_tracked (``make logic``). At slow and cold
       the fine bits leave about 10 ps of a coarse step unreached, which is listed.
   * - 14
     - A transmitter that holds the preamble longer than the offset step makes the lock step time out and the
       search score preamble data as errors, so the receiver tracks with undefined codes.
     - serious
     - A lock time-out raises its flag but must not start the search. The sequencer keeps retrying, stepping
       boost and h1, until PRBS7 is seen, and defines its codes when no code is error-free.
     - Logic bench cases long_preamble and lock_retry (``make logic``).
   * - 15
     - Repeating traffic whose selected ones and zeros follow different bits two places earlier walks the trim
       by the second postcursor, although every read holds a selected one and a selected zero.
     - serious
     - Votes are qualified by the received words, and a trim holds unless its selected ones and zeros each
       followed both values of the bit two earlier, in equal shares.
     - Logic bench case traffic_repeating_bytes with h2 and h3 in the model (``make logic``).

Review of the first lane
------------------------

The first lane (whole data path in transistors, PRBS7 error-free at three corners with fixed codes) was read
block by block against its netlists by reviewers who had no part in it. The plan was amended where a fault lay in
it, and no requirement was eased. Rows 26 to 30 came from one more reading of the amended plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - pd: the late stacks shared a node with the fired stacks, so with en low and up already set, a late op of
       the slicer not selected pulled xlu down through the up stack and set lateup. Tracking votes only on reads
       that hold up and dn, exactly when the sneak path was open.
     - serious
     - Every flag stack has its own en device, no stack node floats, and en is held by a latch that is open only
       while op and on rest low, so the select present at the slicer's own decision counts (see DFE phase,
       Phase detector).
     - ``make pd-flags``: read 5 (case 16) and read 6 (enable race) at typical, slow and fast, and the two-phase
       select deck at a 20 mV input. The logic bench's tracking cases on the link model.
   * - 17
     - trimdac: the summing nodes were reset to vss, so every enabled bit's drain charge was dumped into the
       integrating node at each clock edge. The transfer reversed at every major carry (code 3 -24.24 mV, code 4
       -17.43 mV at typical).
     - serious
     - Bit currents flow in both clock halves and are steered to a dump from vdd while the slicer precharges,
       so the summing nodes keep one level. Same cell for thdac.
     - ``make dac-transfer-short`` at fast and slow (monotonic, no step at zero). The 2.5 mV step at the
       strongest corner and the full transfer at every code are open and listed.
   * - 18
     - bias: at slow and cold the ibias input sits 140 mV below the supply and a cascode is in triode, which a
       real PMOS source feeding the pin cannot serve.
     - serious at integration
     - ibias input at most vdd - 0.45 V at every corner, crossed ones included.
     - ``benches/bias_dc.sp`` prints the input's headroom, at least 0.756 V at the three corners and every crossing
       after the repair (note bias input headroom at the crossed corners).
   * - 19
     - ctle: at slow, 0.4 V of differential input drove the input device to vds - vdsat = -63 mV, so the first
       bit after a run was compressed, which a model built from small pulses cannot see.
     - serious for model agreement
     - Tail current from a local rsil reference, so the load drop tracks, and a longer pair. The model takes
       the CTLE's pulse at the lane's own amplitude.
     - ``make ctle-headroom`` (typical, slow, slow and cold): at least 47 mV at 0.5 V input. The link model's
       block simulations fit the pulse from a 1.0 Vppd PRBS7 run.
   * - 20
     - clkbuf: clk_i and clk_ib came from one input each through single-ended chains, so mismatch gave about
       46 ps of even-to-odd spacing error and 5.7 % of duty-cycle error at 3 sigma.
     - serious
     - Data clocks built from both inputs.
     - Built: a differential first stage of two self-biased complementary amplifiers. ``make
       clkbuf-mismatch`` (ten seeds at typical) gives -11.8 to 14.2 ps and 48.5 to 51.5 % at 3 sigma,
       but forty seeds give 8.0 ps of spacing sigma, and slow_cold lost its duty cycle fix (listed).
   * - 21
     - The termination power-up bench released pre after 209.7 us, twice the real reset step of 104.9 us.
     - moderate
     - The bench uses the real reset length; the reset count default rises if the 1 mV check then fails.
     - ``make term-powerup`` at three corners with the transmitter common mode at 0 V, 0.6 V and vdd. At
       16384 word clocks the error reached 7.7 mV, so the default rose to 32768 (note rx_term reset length).
   * - 22
     - Design notes gave scratch folders outside the repository as their runs, and the lane's codes were
       picked by hand with no pending row saying so.
     - serious for traceability
     - Every figure names the command or make target that made it, with a committed table where it is a sweep.
     - The notes under ``doc/notes``; ``make lane-sweep`` writes its table. The pending list holds the
       hand-picked codes until the lane takes the codes the logic finds.
   * - 23
     - The eye tests placed the limiting one first and the limiting zero last in every case, so an eye that
       took the first one and the last zero passed.
     - serious for the eye row
     - Cases in every order, and an undecided slicer counted as an error.
     - pytest on the measurement code (``tests/test_measure.py``, ``tests/test_lane.py``).
   * - 24
     - The threshold search ran four DFE-phase chains on one bias output, without the lane's bias wire and with
       sel tied to the rails.
     - minor
     - The thresholds are taken inside the lane's own transient, on the same rx_lane instance.
     - Lane benches (``benches/lane.py``).
   * - 25
     - The word bits change 113 ps after the rising wclk at the fast corner, while rx_logic takes them on that
       edge behind its clock tree, and nothing constrained the hold.
     - serious for the flow
     - The flow's input delays come from the deserialiser bench, or the word is taken on the falling edge.
     - Not built yet (the flow is listed).
   * - 26
     - The logic learned that a cph code was wrong only when a search reached a range end, about 504 word
       clocks a code, so a crossing eight codes away left every slicer untrimmed.
     - serious
     - For each cph code every trim is set to +63 and then -63 with one vote at each; the middle of the passing
       run is taken before one coarse and fine search.
     - Logic bench cases crossing_low_end and crossing_high_end (the high end cannot be set up on the measured
       cph line and is a listed miss); the model bench's settle rows.
   * - 27
     - A trim code update could reach the DAC inside an evaluation, so a carry from 31 to 32 could put 63 LSB on
       one decision.
     - serious
     - A new code reaches the bit switches only while the slicer precharges (latches in the DAC).
     - ``make trim-carry``: one disturbed decision remains at slow (listed).
   * - 28
     - With votes qualified by the bit two earlier only, the byte 01011111 settled the loop at os = h3, and exact
       equal shares within one window passed only about 2 % of PRBS7 windows.
     - moderate
     - Balance over the bits two and three earlier with running counts across windows.
     - Logic bench cases with 01011000 and 01011111 traffic and 20 mV of h2 and h3 in the model.
   * - 29
     - At 11 CPU seconds a UI the six lane runs alone took the whole CI budget.
     - moderate against the 30-minute aim
     - The threshold search runs inside the lane's own transient.
     - The README records the lane's CPU seconds per UI and CI's wall time; the 4 s aim is open and listed.
   * - 30
     - With DAC current in both clock halves the DACs alone draw about 2.2 mW, against a slicer line that assumed
       half the cycle.
     - minor
     - Slicer line 2.6 mW, total 7.4 mW (5.9 pJ/bit).
     - Energy row of the lane benches. The slicers with their DACs draw 3.8 mW at typical, above the line
       (listed).

Review of the drawn phase and the trained lane
----------------------------------------------

The lane with its DFE-phase core drawn and extracted was read against its netlists, waveforms, benches and model by
reviewers who had no part in it. Rows 42 to 46 came from one more reading of the amended plan. Row 47 came from a
run of the clock buffer at the slow and cold crossing.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The drawn pd failed its own flag benches on its extraction at every corner (16, 13 and 8 failures at
       typical, slow and fast), because its gate node rose about 1 ns after op fell, from the row's wires and the
       coupling from clr. A decision of the slicer not selected set a flag again.
     - serious
     - The pd is redrawn or resized so that its flags hold on the extracted core at every corner, within the
       resolve limit.
     - Not met: the locked row pd_flags_drawn and its bench ``pd`` on the drawn block are not built. ``make pd-
       flags DRAWN=pd`` still gives 16, 13 and 8 pd_flags failures; two further redesigns passed on the
       schematic and failed on the drawn wiring (note pd layout: flags with the drawn wiring). Listed.
   * - 32
     - Every sign-off bench held cal, track and clr low, and the model's pd was an ideal function of decision time,
       so a pd that set wrong flags or lost decisions moved no row.
     - serious
     - The model takes the pd as the extracted core behaves at the corner, from a block simulation of the drawn
       phase.
     - Not built: the model's pd is still an ideal function of decision time (listed).
   * - 33
     - On the drawn core at slow, 8 of 15 calibration phases lost the later decision of a read, and with one
       decision lost a read the fine search settles at plus or minus the residue with no flag.
     - serious
     - The read window covers every clk_cal phase that the logic can choose at every corner.
     - Not built: the calibration read window is not yet measured on the drawn phase (listed with pd_flags_drawn).
   * - 34
     - The short channel never calibrated (best residue 183.9, 39.4 and 311.5 mV at typical, slow and fast; the
       long channel 67.4 mV at fast), because the cph line's 142 to 276 ps range and corner-following step do not
       reach crossings that lie 337 to 662 ps after clk_i. No row ran the short channel's offset step.
     - serious
     - A calibration phase whose step does not follow the corner and whose range reaches both channels; the
       settle figures and the trimmed offset are the worse of both channels.
     - Built: cph[5:0] drives a phase interpolator in the clock buffer; the model bench prints the best residue of
       each channel (8.2, 17.7 and 16.8 mV short, 4.9, 5.2 and 2.1 mV long at typical, slow and fast, ``make
       model CORNER=...``) and runs the offset step on both channels; the logic bench's case
       calibration_short. The -40 mV start at fast still fails on the trim range (listed).
   * - 35
     - Three benches calibrated at fast under three clock-to-data phases, and the trim range at fast was 54, 49.9
       and 82.9 mV in three decks.
     - serious
     - One training result and one block simulation per corner give every bench its phase, calibration boost
       and transfers, and one trim range is measured on the drawn core.
     - Partly: each bench now runs its own decks at its corner. The trim ranges at fast are not yet reconciled on
       the drawn core (listed).
   * - 36
     - Training picked h1 code 0 on both channels and the lowest tied boost, which lost 228 mV (long) and
       259 mV (short) of peak-distortion eye on the model's typical pulses.
     - serious
     - A search score that keeps growing as the eye opens, ties to the larger eye, h1 at the centre of the
       sub-eyes.
     - Built: the search ranks error-free codes by late flags of the selected slicers and places h1 where late ones
       and zeros balance; the project row train_loss in the lane configuration (5.1, 5.9 and 6.4 % at
       typical, slow and fast, ``make model CORNER=...``) and the logic bench case search_known_pulses. The
       lowest boost keeps its peaking (note CTLE lowest boost).
   * - 37
     - peak_eye_short and peak_eye_long printed the model's best codes while their rows state the trained ones,
       and the resolve bench ran at the model's h1 code.
     - serious for honesty
     - Both rows at the trained codes, and the resolve bench at the trained h1 codes.
     - Built for the eyes: peak_eye_short and peak_eye_long print the eye at the trained codes. The resolve bench
       still runs at the model's h1 code (listed).
   * - 38
     - CI on a clean clone failed after 112 minutes on wall-clock time-outs inside benches, with two ngspice
       workers a bench beside eight benches on eight cores, and the mux fault added a 30-minute tail.
     - serious
     - Limits by count, one ngspice process a bench under the sign-off command, bench minutes well above the
       measured CPU time, and the mux fault on the drawn block's own configuration.
     - Built: no wall-clock limit inside a bench, one ngspice process a bench by default, and the mux fault in the
       drawn block's configuration, where it gives delay_ps = 1000 at typical. CI on a clean clone (README,
       Results).
   * - 39
     - The benches shared block results through a deck cache, and without it the block simulations cost 650 to
       1320 CPU seconds a corner in every lane, model and offset bench.
     - serious against CI's limit
     - No cache, and block simulations short enough to run in every bench.
     - Built: the deck cache is removed and every bench simulates its own decks. The model's decks cost 360 to 377
       CPU seconds a corner in the CI run with the clock deck over 64 cph codes, 191 to 203 before it, against 3
       minutes (note block simulation cost; listed). CI took 65 minutes on a clean clone.
   * - 40
     - The eye plot was the first lane's and the training trace predated the DAC repair.
     - moderate
     - Every plot is remade from the present design by the make target named beside it.
     - The training trace and the link pulses are remade on the merged design (``make training-trace``, ``make
       link-parameters``), and the eyes of both channels at the trained codes by ``make lane`` and ``make
       lane-short``.
   * - 41
     - The extracted core held 1476 MOS against 792 in the schematic, and ngspice evaluates every PSP device at
       every iteration. The clock deck carried four whole pds as clk_late's load.
     - serious against the 30-minute aim
     - Exact merging of parallel devices, loads modelled by the gates they present, operating points reused.
     - Built: ``enatrim/parallel.py`` merges exactly parallel devices where no mismatch is drawn
       (``tests/test_parallel.py``), 1476 MOS to 864, resolve at typical 35 % cheaper with the same delay
       (note extracted device merging); the clock deck carries only the gates that the pd presents to
       clk_late, checked by ``make clock-load``.
   * - 42
     - Five cph bits of 10 ps cannot span the crossings' 325 ps, and an interpolator's steps run 0.64 to 1.27
       times their mean.
     - serious
     - cph[5:0] with a largest step of about 8 ps, interpolation error and cal-path skew included.
     - Built: the clock buffer's phase bench over 64 codes gives a largest step of 7.1 to 8.1 ps in settled windows
       at the three corners, and the model's table 7.4 to 8.7 ps (note clkbuf cph interpolator).
   * - 43
     - A search score that ignores DAC-clipped ranges leaves no scored code on the short channel.
     - serious
     - Error-free codes ranked by the count of selected decisions still open at a fixed late code, h1 where late
       ones and late zeros balance.
     - Built with row 36: the ranking and the placement, the logic bench case on known pulses (note search late
       ranking).
   * - 44
     - With pd_clr high for half of every word clock a read holds exactly two decisions of each slicer, and the
       band of clk_cal phases that keeps both is narrower than the logic's choice.
     - serious
     - A clear pulse of about 1 ns, so every read gathers more than 3.2 ns of decisions.
     - Built: a transistor pulse generator (clrpulse) in the lane turns each rising pd_clr into a clear of 0.65 to
       1.33 ns (``make pd-flags``, note pd clear pulse). The drawn pd is not cleared within the slow
       corner's pulse (listed with pd_flags_drawn), and the model's read positions do not yet follow
       (listed).
   * - 45
     - An offset sample reran 327 CPU seconds of block simulations beside its own bisection.
     - serious against CI
     - An offset sample at most 5 CPU minutes, the clock deck cut to the codes the scan visits.
     - Partly: an offset sample cost 148 to 250 CPU seconds with its own decks before the six-bit cph (``make
       offset``, one sample a corner), and 357 to 681 CPU seconds in the CI run after it, because the clock
       deck measures all 64 codes; it is not cut to the scan's codes (listed).
   * - 46
     - A pd fault that acts only in tracking moved no binding row.
     - moderate to serious
     - The model bench tracks with the measured pd over PRBS7, 1100 and 1010, and a project row holds the trim
       drift to 2 LSB.
     - Not built: the trims-held row and the model's measured pd (listed).
   * - 47
     - With the phase interpolator clk_cal does not toggle at slow_cold, so calibration makes no decision there.
     - serious
     - A calibration path that switches at every crossing.
     - Not mended (listed): ``make crossed-clkbuf-slow-cold``.

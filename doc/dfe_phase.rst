DFE phase
=========

One DFE phase samples the CTLE output on its own data clock and makes one decision per clock period (1.6 ns). It contains the clock mux (clkmux), two StrongARM slicers with their threshold DAC (thdac), trim DAC (trimdac) and phase detector (pd), the decision mux (dfemux) and the SR latch (srlatch). The slicer ``p`` decides against +h1 and the slicer ``m`` against -h1 (Enatrim architecture, Block diagram). The mux passes the slicer that matches the other phase's last decision, and the latch holds that decision for the deserialiser and for the other phase's mux.

The phase is hand-written SPICE (``spice/dfe_phase.sp``): the clock mux and the latch from their schematics around the drawn core (``dfe_core``: the two slicers with their DACs, the two pds and the mux, in ``spice/dfe_core.sp``). Every sign-off bench simulates the core's extracted layout (the Layout document). The nets from the clock mux and to the latch carry estimated wire loads as capacitors to vss.

Connections
-----------

Both slicers share the input pair and the slicer clock clk_s. The threshold DAC of the p slicer has its outp on the slicer's thn and its outn on thp, so a positive code with sign 0 raises the threshold to +h1. The m slicer's threshold DAC is wired the other way round (outp on thp), so the same code lowers its threshold to -h1. Each trim DAC has outp on trp and outn on trn. Every DAC is clocked by clk_s and takes nbias. The pd of the p slicer is enabled by sel and the pd of the m slicer by selb, and both take cal, track, clr and clk_late.

The mux takes the p slicer as input a and the m slicer as input b. With sel = 1 (the previous bit was 1) it passes the p slicer, with sel = 0 the m slicer. yp sets the latch (q = 1) and yn resets it.

Ports
-----

Subcircuit ``dfe_phase``, in netlist order.

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Dir
     - Description
   * - inp, inn
     - in
     - CTLE output pair, common mode 0.70 to 1.05 V
   * - clk_data
     - in
     - data clock of this phase (clk_i or clk_ib), rising edge samples
   * - clk_cal
     - in
     - calibration clock
   * - cal
     - in
     - selects clk_cal for both slicers and enables both pds
   * - late0 to late6
     - in
     - delay code of clk_late after clk_s, late6 is the MSB, late0 to late2 the fine bits
   * - sel, selb
     - in
     - other phase's decision q and qb
   * - thp0 to thp4, thsp
     - in
     - threshold code (thp4 is the MSB) and sign of the p slicer
   * - trp0 to trp5, trsp
     - in
     - trim code (trp5 is the MSB) and sign of the p slicer
   * - thm0 to thm4, thsm
     - in
     - threshold code and sign of the m slicer
   * - trm0 to trm5, trsm
     - in
     - trim code and sign of the m slicer
   * - track
     - in
     - enables each pd on the decisions of its selected slicer
   * - clr
     - in
     - clears all pd flags while high
   * - upp, dnp, lateupp, latednp
     - out
     - pd flags of the p slicer
   * - upm, dnm, lateupm, latednm
     - out
     - pd flags of the m slicer
   * - q, qb
     - out
     - decision, held for a whole clock period
   * - nbias
     - in
     - DAC bias from the bias block
   * - vdd, vss
     - supply
     - 1.2 V supply and ground

Phase detector
--------------

Ports: op on clk_late cal track sel clr up dn lateup latedn vdd vss.

Each flag is a latch of two cross-coupled inverters. A flag is set when its NMOS stack pulls the set node low against a long, weak pull-up, and cleared by a pull-down on the other node while clr is high. Each of the four stacks has its own en device, placed next to the flag node, and no node is shared between stacks. A stack whose en is low is therefore cut off from its flag node, and a decision of the slicer that is not selected can reach no flag (Design review, case 16).

The enable is en = cal or (track and sel), taken through a latch that is transparent only while op and on both rest low. The latch closes as the slicer starts its decision and opens again only when both outputs have fallen at the end of the reset tail. The select that counts is the one present when the slicer decides, it is held until the flags are set, and a select that moves while op or on is still high counts nothing. clr forces en low and is dominant.

The latch is closed by the decision and not by the slicer clock. In the two-phase testbench at the slow corner, with 20 mV bits at the other phase, that phase's q settles only 61 ps before this phase's clk_s edge, which is less than the setup of the enable latch. A latch closed by clk_s took the previous select on every bit of such a run (see the note pd sneak path and enable race). The mux closes its select latch at the first output of its slicers, so closing the pd latch at the decision also keeps the pd and the mux on the same select. The pd has no clock port.

The fired flags are set while op (up) or on (dn) is high and en is high. Because op and on rest low and pulse once per decision, this is the same as setting on their rising edge.

The late flags record a decision that was still open at the rising edge of clk_late. The node open is nor(op, on) while clk_late is low and is held while clk_late is high, so it tells whether the decision was still open at that edge. lateup is set when en, op, clk_late and open are high together, and latedn when en, on, clk_late and open are. op and on each pull open down through their own stack with clk_lateb.

Every internal node of a series stack is tied to a rail by a minimum device while the device between that node and the stack's output is off. No node is then left without a DC path, whatever the inputs, and a tie never fights the stack.

clr is asynchronous and level-sensitive. A flag is cleared within 0.6 ns at the slow corner on the schematic, and the lane's clear pulse (clrpulse) holds clr high for 0.65 ns at fast to 1.33 ns at slow, which clears every flag of the schematic pd at each corner (``make pd-flags``). The drawn pd needs more than 1.33 ns at slow (note pd clear pulse). The flags drive 20 fF of wire to the logic's synchronisers and up is set within 0.3 ns of op at the slow corner.

A select that arrives between the decisions of the p and the m slicer can be taken differently by their two pds. The mux then passes the faster slicer on the old select as well, so that decision is already wrong in the DFE. In the two-phase testbench the phase that sends the select decides bits of 20 mV and the other phase bits of 200 mV, which are its fastest decisions, and the select settles at least 492 ps before any pd latch closes.

Decision mux
------------

Ports: ap an bp bn sel selb yp yn vdd vss.

Each output is a NAND-NAND and-or (yp = ap and sel or bp and selb), so an output rests low while its inputs rest low. The select is taken through a latch that is open only while all four inputs rest low. The other phase's decision can move while this phase's slicer outputs are still high in their reset tail, and without the latch the mux would then pass the other slicer (see the note dfemux select race).

SR latch
--------

Ports: s r q qb vdd vss.

A NOR latch (q = nor(r, qb), qb = nor(s, q)), which holds while both inputs rest low. Its series pull-ups only hold the state. An input pulse pulls the opposite output down through a wide NMOS (MN1, MN3) and, through an inverter, pulls its own output up through a wide PMOS (MP5, MP6), so the falling output moves first and the two outputs are never high together. s and r high together is not allowed.

Wire loads
----------

The loads in ``spice/dfe_phase.sp`` assume 0.2 fF/µm, with the clock mux and the latch placed against the core's clock and output pins: 4 fF on clk_s and clk_late and 2 fF on yp and yn. Inside the core the extraction replaces the estimates that the phase carried before it was drawn (0.2 fF/µm in a 100 µm by 80 µm phase); the Layout document compares the two. The wire from q and qb to the other phase and the deserialiser is in the lane (``spice/rx_lane.sp``).

Results
-------

Figures from the schematic with the estimated wire loads of the phase before its core was drawn. The phase testbench used the slicer, thdac, trimdac and clkmux schematics as netlisted at the time of the run, and those blocks were still being designed, so its figures must be taken again once they are final. The pd rows are made by ``make pd-flags``, which runs pd_flags and pd_select at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 28 22 12 12 12 14

   * - Figure
     - Testbench
     - typical
     - slow
     - fast
     - Unit
   * - pd flag cases, ten reads (pd_flags_failures)
     - pd_flags
     - 0
     - 0
     - 0
     -
   * - xlu during an unselected late op with up set
     - pd_flags
     - 1.20
     - 1.14
     - 1.26
     - V
   * - op high after sel rises in the reset tail
     - pd_flags
     - 317
     - 322
     - 312
     - ps
   * - op before clk_late, recorded early
     - pd_flags
     - 45
     - 43
     - 47
     - ps
   * - op after clk_late, recorded late
     - pd_flags
     - 34
     - 36
     - 32
     - ps
   * - op to up
     - pd_flags
     - 202
     - 280
     - 143
     - ps
   * - clr to up cleared
     - pd_flags
     - 400
     - 593
     - 292
     - ps
   * - pd power, 17 decisions and 7 clears in 24 cycles
     - pd_flags
     - 38.0
     - 33.5
     - 43.3
     - µW
   * - two phases, 20 and 200 mV bits, flags of the selected slicers (pd_select_failures)
     - pd_select
     - 0
     - 0
     - 0
     -
   * - select settled before the pd latch closes
     - pd_select
     - 584
     - 508
     - 642
     - ps
   * - select settled before this phase's clk_s edge
     - pd_select
     - 264
     - 51
     - 413
     - ps
   * - clk_data to the other phase's select, 20 mV
     - pd_select
     - 773
     - 1074
     - 566
     - ps
   * - mux delay, input to output
     - dfemux_select
     - 65
     - 92
     - 48
     - ps
   * - latch, first output
     - dfemux_select
     - 81
     - 118
     - 59
     - ps
   * - latch, second output
     - dfemux_select
     - 106
     - 151
     - 75
     - ps
   * - mux and latch power
     - dfemux_select
     - 69
     - 61
     - 78
     - µW
   * - decision held (hold_ok)
     - dfe_phase_hold
     - pass
     - pass
     - pass
     -
   * - slicer outputs at rest (rest_ok)
     - dfe_phase_hold
     - pass
     - fail
     - pass
     -
   * - selection and threshold shift (pattern_ok)
     - dfe_phase_hold
     - pass
     - pass
     - pass
     -
   * - clk_data to q at 20 mV
     - dfe_phase_hold
     - 619
     - 871
     - 453
     - ps
   * - phase power, one decision per period
     - dfe_phase_hold
     - 543
     - 481
     - 616
     - µW

At the slow corner the slicer outputs of bits 0, 1 and 3 to 5 (threshold codes at 0) were still above 10 % of the supply 300 ps after clk_s fell, so rest_ok fails there. q was held in every bit. The phase power includes the slicers, DACs and clkmux.

The mux and latch power figures count one decision per clock period and the lane's 50 fF of wire on q and qb. The pd figure is the average over the pd_flags run, which has 17 decisions, 14 flag sets and 7 clears in 24 cycles. Four pds at that rate, two muxes and two latches come to about 290 µW at typical, against the 0.3 mW line of Enatrim architecture, Budgets.

Testbenches
-----------

``benches/pd_flags.sp`` drives op, on, clk_late and the controls through kit inverters and loads op and on with the real mux and each flag with 20 fF and an inverter. It reads the flags ten times, with a clear between most reads:

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Read
     - Decisions and controls
     - up dn lateup latedn
   * - 0
     - early op, late on, cal
     - 1 1 0 1
   * - 1
     - late op inside clr, then a late op, cal
     - 1 0 1 0
   * - 2
     - early op, late on, cal and track low
     - 0 0 0 0
   * - 3
     - early op, late on, track with sel low
     - 0 0 0 0
   * - 4
     - early on, late op, track with sel high
     - 1 1 1 0
   * - 5
     - selected early op, sel falls, late op and late on of the other slicer (case 16)
     - 1 0 0 0
   * - 6
     - late op with sel low, sel rises while op is still high in the reset tail
     - 0 0 0 0
   * - 7
     - late on with sel high, sel falls 200 ps after the decision
     - 0 1 0 1
   * - 8
     - op about 45 ps before clk_late at the pd pins
     - 1 0 0 0
   * - 9
     - op about 35 ps after clk_late at the pd pins
     - 1 0 1 0

A flag counts as a failure when it reads wrong or lies within 10 % of the supply of mid-rail. The testbench prints the failures as ``pd_flags_failures`` along with xlu during read 5, the time op stays high after sel rises in read 6, the skews of reads 8 and 9, the set and clear delays and the pd power.

``benches/pd_select.sp`` runs two DFE phases as in the lane, the even phase on clk_i and the odd phase on clk_ib, each selected by the other's q and qb. The input is 1100 at 20 mV through 350 Ω per side with the threshold codes at 0 and track high. Every even bit then follows its complement and every odd bit follows its own value, so each pd must see a single decision value. The testbench checks the eight fired flags and the four late flags of the wrong value after the loop has settled and prints ``pd_select_failures``, the least time from the select's last crossing to the closing of a pd enable latch, the time by which the select precedes this phase's clk_s edge, and clk_data to the select. ``make pd-flags`` runs both testbenches at the three corners and prints ``pd_failures``, the sum of their failure counts.

``benches/dfemux_select.sp`` drives the four slicer outputs and the select through kit inverters, loads q and qb with another dfemux, a dff and the lane's wire, and runs seven bits through both select values. It prints the delays, ``mux_latch_power_uw`` and ``select_hold_ok``, which checks q and qb over every reset half.

``benches/dfe_phase_hold.sp`` drives the input pair through 350 Ω per side at 0.9 V common mode, the clock through 50 Ω, and sel and selb through kit inverters. q is loaded as in the lane. Fourteen bits are run, six with the threshold codes at 0 and eight at code 12. The inputs of ±20 mV between the two thresholds decide differently for the two select values, and the select moves 450 ps before the sampling edge, which at the slow corner is while the previous outputs are still high. For every bit it reads the decision of the selected slicer. It prints ``hold_ok`` (q at that decision over the whole reset half of clk_s that follows), ``rest_ok`` (all four slicer outputs below 10 % of the supply from 300 ps after clk_s falls), ``pattern_ok`` (every selected decision as expected, which needs the right slicer and the threshold shift) and ``q_delay_ps`` (clk_data to q, worst of four 20 mV bits with the threshold codes at 0).

Resolve and offset testbenches
------------------------------

Both benches are commands that the sign-off tool runs once per corner (resolve) or once per mismatch sample (offset). They build their decks from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and work in ``$SIGNOFF_DIR``. When the netlist already defines ``dfe_phase`` (the extracted layout), the hand-written level is not included. By hand they take ``--corner`` and ``--rundir``, and the offset bench also ``--seed``.

Each bench first runs two small decks. The first finds the CTLE's output common mode (operating point) and its output resistance at 1 MHz (AC), with rx_term, bias and ctle at boost code 0. The second finds the delay of clk_s after the clock source edge, with the clock front end of the main deck and a clkmux loaded by 80 fF. The main deck contains one dfe_phase with the following surroundings:

* The input pair is driven through the CTLE's output resistance at its common mode, with the lane's 30 fF of wire on each side. The source steps through a 1 kΩ and 40 fF low-pass (about 90 ps from 10 % to 90 %).
* The resolve bench takes its clock from clkbuf, driven rail to rail from 50 Ω per side with 50 ps edges, so that clk_data and clk_cal come from the real clock path. The offset bench drives clk_data straight from 50 Ω with the same edges to save CPU time.
* The DAC bias comes from the bias block at 100 µA with 1 MΩ in parallel. Every control, sel and selb included, is driven from a rail through the logic's 1 kΩ.
* q and qb carry the other phase's dfemux, a dff on clk_ib and the lane's wire, and every pd flag 20 fF.

The input is stepped once per clock period inside one ngspice session. The transient stops 1.2 ns after each clk_s rising edge, in the middle of the low half, where the control loop reads both slicers' outputs with ``meas``, moves the input level (and the codes or the select, where the step calls for it) with ``alter`` and resumes. Both slicers see every input level. The level is the middle of the wider open bracket, and each decision narrows every bracket it falls in. Each step is printed as a ``trail`` line, and the thresholds are taken from these lines by ``enatrim/decision.py``, which fails a trail that is not monotonic, is wider than its resolution, or has an undecided step more than 2 mV from the threshold. A bracket that saw only one decision is searched once more over ±200 mV.

Resolve bench
~~~~~~~~~~~~~

``benches/resolve.py`` sets both threshold DACs to the signed h1 code that the link model gives for each channel at the corner (``enatrim.link.model_h1_code``), with the trims at 0, and runs the phase at each of the two codes (once where they are equal). The long channel's first postcursor after the CTLE is small (code -3 or 0), so its p and m thresholds lie less than 20 mV apart and a mux that passed the wrong slicer would still give the expected decision. The short channel's code is at or near the end of the DAC (code -31, thresholds about ±90 to ±140 mV), where the two slicers decide differently and the mux must pass the right one. It runs only the model's decks that the codes need (``enatrim.link.h1_parts`` of both channels: the eight front ends, the threshold DAC transfer and the slicer deck), two at a time, before its own. It finds the thresholds of the p and m slicers to 0.5 mV, starting from ±250 mV, with a 10 ps maximum step. It then runs four periods: sel high with the input 20 mV above and 20 mV below the p slicer's threshold, and sel low with the same about the m slicer's threshold. For each it measures the delay from the rising edge of clk_s to the rising edge of yp (decision 1) or yn (decision 0), both at half the supply, and prints the worst over both codes as ``delay_ps``. A case whose expected output has not risen within 1 ns of the edge, also because the other output rose instead, is not resolved and counts as 1000 ps, which fails the row. The bench exits with an error when both outputs rise or when a simulation fails.

Offset bench
~~~~~~~~~~~~

``benches/offset.py`` runs one mismatch sample with the threshold codes at 0 and sel high, with a 20 ps maximum step. Against a 10 ps step this moves the offsets at slow by up to 0.75 mV and the trim transfer by about a tenth (see the note offset bench on the model). Every search of the sample runs in one ngspice session, whose transient stays paused between task lists while the bench runs the logic. A task sets the trim codes of one or both slicers and bisects their thresholds, and every code change is followed by one period that is not counted.

The first task list finds both slicers' offsets at trim code 0 to 0.5 mV, from ±32 mV. An offset outside that bracket is found by the search over ±200 mV. It then measures each slicer's trim transfer to 1 mV on the grid of the coarse search (multiples of 8), starting at code 8 toward the code that cancels the offset and jumping by whole grid steps to the first grid code whose threshold has the other sign. The first grid code is bracketed by ±8 mV about a nominal 1.5 mV a code, and every later code by ±6 mV about the mean step measured so far.

The bench also runs the link model's decks that the offset step reads, one at a time and with the corner's models without mismatch (the sample's header with ``_mismatch`` taken off the MOS library): the long channel's front end at boost code 2 (the logic's reset code), the clock delays for the cph scan and the slicer's decision time (parts ``front_long_2``, ``clocks`` and ``decision``). They run before the session, so that the bench never holds more than one ngspice process, unless a hand run sets ``ENATRIM_LINK_WORKERS`` above 1. The trim codes then come from the offset step of the logic (``train_offset`` in ``benches/logic.py``) on a ``LaneModel`` of this set. Its evenp and oddp slicers both take the p slicer's offset and trim transfer, and its evenm and oddm slicers the m slicer's, so the model's other phase is a copy of this one and the cph scan is held back by the measured pair only. The model's own slicer offset is subtracted, so that every model slicer's threshold at trim 0 is the measured one. The codes in the transfer are interpolated between, and continued past the outermost measured code (Enatrim link model, Per-bit slicer and lane).

The fine search sets the trim between the lowest and the highest code it visits, so those two codes decide the result as much as the final one. The bench reads them from the training trace and measures every one of the three codes that is not yet in the transfer in one task list of the same session: the final code to 0.5 mV and the two ends to 1 mV, each bracketed by ±3 mV where it lies between measured codes and by ±6 mV past them. The codes of the two slicers whose brackets overlap most share a task. The state machine is then run again, for at most three rounds. Where it still reaches an unmeasured final code after the third, that code is measured without a further run, because it is the code the logic reached on the model. It prints the worst slicer's absolute offset at trim 0 as ``before_mv`` and at the final codes as ``after_mv``, and the CPU time of its parts (``cpu s:``), which ``results.json`` keeps with the offsets, transfers and codes.

Outside the sign-off command, ``--h1-code`` and ``--trim`` stand in for the link model and the state machine, and the model's decks are then not run. ``--trim nearest`` takes the code whose interpolated transfer is closest to cancelling the offset. Both options are refused under the sign-off command.

Resolve and offset results
~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures from the schematic with estimated wire loads. CPU time is the user time of the child processes of one command (ngspice, and Icarus under cocotb for the offset bench).

At the slow corner, ``python3 benches/resolve.py --corner slow --rundir FOLDER`` with ``ENATRIM_LINK_WORKERS=1`` took the h1 code 0 from the model and printed ``delay_ps = 570.9`` (568.5 to 570.9 ps over the four cases, p and m thresholds at -0.24 mV). It used 431 CPU seconds, of which 312 s went to the model's decks (threshold DAC 167 s, the four front ends 36 to 46 s each and the slicer deck 64 s of analysis) and 132 s to the phase deck. The model's decks have since been cut, and the same six decks took about 100 CPU seconds in ``make model`` at typical and slow (Enatrim link model, Cost). The resolve bench was not run again.

The offset figures with the state machine's codes come from ``make offset CORNER=CORNER SEED=SEED`` (``python3 benches/offset.py --corner CORNER --seed SEED --rundir FOLDER``) with ``ENATRIM_LINK_WORKERS=1``, and at fast from the sign-off command's way of calling the bench (``signoff sim`` on one corner with two samples, whose header takes the mismatch sections of every library). The typical sample read the model's decks of an earlier run of the same command at that corner. Fast sample 2 failed in the sign-off command's run (see the note offset bench on the model), and its figures come from the fixed bench run again with that sample's header, netlist and model's decks. Rounds counts the task lists after the first. CPU time is user and system time: the whole command, the model's decks, and the rest split into the phase session's first task list, its later task lists, the logic runs and the two set-up decks.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - slow, seed 1
     - typical, seed 2
     - fast, sample 1
     - fast, sample 2
   * - p and m offsets at trim 0 (mV)
     - 19.38, -0.25
     - -2.75, -13.38
     - -11.38, 1.75
     - 11.62, -9.75
   * - ``before_mv``
     - 19.38
     - 13.38
     - 11.38
     - 11.62
   * - trim codes p and m
     - 9, 0
     - -2, -13
     - -11, 1
     - 10, -9
   * - p and m offsets at those codes (mV)
     - 0.20, -0.25
     - 0.33, 0.05
     - -0.19, 0.23
     - 2.16, 0.10
   * - ``after_mv``
     - 0.25
     - 0.33
     - 0.23
     - 2.16
   * - cph, qsel and offset flags on the model
     - 12, 1, none
     - 22, 1, none
     - 26, 1, none
     - 26, 1, none
   * - rounds
     - 2
     - 1
     - 2
     - 4
   * - CPU time of the command (s)
     - 472
     - 455
     - 503
     - 775
   * - of which the model's decks (s)
     - 230
     - 286
     - 240
     - 348
   * - first task list, later task lists (s)
     - 110, 93
     - 116, 27
     - 112, 122
     - 144, 235
   * - logic runs, set-up decks (s)
     - 36, 2
     - 24, 1
     - 27, 2
     - 46, 1

The row is met in every sample run, and so is the stretch limit of 5 mV. Only these four samples were run, not the ten a corner of the row. Beside the model's decks a sample costs 169 s (typical), 229 s and 242 s in two runs of the slow sample, and 263 s and 427 s at fast, on a machine shared with other runs. The search ends at fast lie far apart (from -38 to 16 for the p slicer of sample 1), because the trim DAC steps about 1 mV a code there, so the later task lists cost more and sample 2 needed all three rounds and a last task list. The changes that brought the whole command down from 14.4 and 15.2 CPU minutes (slow and typical) are recorded in the note offset bench on the model, with the figures of the bench before them.

The tables below were taken earlier, before the link model and the offset state machine were in the repository, with the h1 code given as ``--h1-code -3`` (the lane's fixed long-channel code) and the trim codes as ``--trim nearest``. Their after-trim figures are not the specification's row, which needs the codes of the state machine.

The resolve figures come from ``python3 benches/resolve.py --corner CORNER --h1-code -3 --rundir FOLDER``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - typical
     - slow
     - fast
     - Unit
   * - ctle output resistance
     - 303
     - 423
     - 209
     - Ω
   * - ctle output common mode
     - 0.894
     - 0.721
     - 1.041
     - V
   * - p and m thresholds at h1 code -3
     - ±27.1
     - ±27.6
     - ±29.1
     - mV
   * - clk_s to yp or yn, worst of four 20 mV cases (``delay_ps``)
     - 390.6
     - 564.5
     - 280.8
     - ps
   * - best of the four cases
     - 387.3
     - 560.8
     - 279.0
     - ps
   * - CPU time of the command
     - 136
     - 130
     - 148
     - s

The mux fault ``tests/faults/dfemux_select.patch`` exchanges sel and selb on the mux instance, so the mux passes the slicer that is not selected. Applied with ``patch -p1`` to a copy of the tree, the resolve bench at typical with h1 code -3 gives ``delay_ps = 525.5`` against 410.2 ps on the clean tree, which still meets the row, because the long channel's thresholds lie less than 20 mV apart. At the short channel's h1 code the wrong slicer decides the other way, and at the slow corner the bench with both codes gives ``delay_ps = 1000.0`` with the fault against 580.4 ps without it (the note dfemux select fault).

The offset figures come from ``python3 benches/offset.py --corner typical --seed SEED --trim nearest --rundir FOLDER``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Figure
     - seed 1
     - seed 2
     - Unit
   * - p slicer offset at trim 0
     - 16.62
     - -1.24
     - mV
   * - m slicer offset at trim 0
     - 1.74
     - 7.19
     - mV
   * - ``before_mv``
     - 16.62
     - 7.19
     - mV
   * - trim codes p and m
     - 2 and 0
     - 0 and 1
     -
   * - p and m offsets at those codes
     - 4.11 and 1.74
     - -1.24 and -3.34
     - mV
   * - ``after_mv``
     - 4.11
     - 3.34
     - mV
   * - trim shift at codes 1, 8 and 16 (p slicer)
     - -10.9, -29.5, -54.9
     - -11.0, -30.4, not measured
     - mV
   * - CPU time of the command
     - 193
     - 164
     - s

The same command was run for seed 1 at the slow and fast corners.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Figure
     - slow
     - fast
     - Unit
   * - offsets p and m at trim 0
     - 12.15 and -1.24
     - 20.59 and 5.71
     - mV
   * - ``before_mv``
     - 12.15
     - 20.59
     - mV
   * - trim codes p and m
     - 2 and 0
     - 4 and 0
     -
   * - ``after_mv``
     - 1.24
     - 5.71
     - mV
   * - CPU time of the command
     - 163
     - 182
     - s

The first trim step is 10 to 12.4 mV in every slicer, so an offset near half of it cannot be trimmed below about 6 mV. The m slicer at fast (5.71 mV) stays at code 0 for this reason. The transfer is not monotonic at the carry from 3 to 4 (see the note trim DAC carry), and ``--trim nearest`` settled on code 2 for the p slicer of seed 1 (4.11 mV), while code 4 gives 0.95 mV.

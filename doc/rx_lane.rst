rx_lane
=======

The lane is the hand-written SPICE level above the leaves. It contains the ESD cells of
the four pads, the termination, the bias mirror, the CTLE, the clock buffer, the even and
the odd DFE phase, the clock divider and the deserialiser, and it carries the estimated
wire loads of the nets between them.

Structure
---------

The data pads feed rx_esd (one a pad), rx_term and the CTLE inputs directly. The clock
pads carry the same rx_esd cells (see Clock pad ESD) and feed clkbuf. The CTLE output pair
(``datap``, ``datan``) goes to both DFE phases. The even phase samples on ``clk_i`` and
the odd phase on ``clk_ib``. Each phase's mux is selected by the other phase's latched
decision, so the even phase takes ``q_odd``/``qb_odd`` as ``sel``/``selb`` and the odd
phase takes ``q_even``/``qb_even``. The latched decisions also feed the deserialiser as
``d_even`` and ``d_odd``. The divider runs on ``clk_i`` and makes ``wclk``, on whose
rising edge the deserialiser presents an 8-bit word with ``word0`` as the oldest bit. Both
phases share the calibration clock ``clk_cal``, the late-clock code and the DAC reference
``nbias_dac``.

The logic's ``clr`` does not reach the phases directly. clrpulse turns each of its rising
edges into a clear of about 1 ns on ``clr_pulse``, which goes to the phase detectors of both
phases, and holds ``clr_pulse`` low otherwise. The pulse is set by five inversions with
0.65 um channels and lasts 920 ps at typical, 1333 ps at slow and 655 ps at fast (``make
pd-flags``, schematic), so a read gathers the decisions of the remaining 5 ns of each word
clock.

Wire loads are capacitors to ``vss`` at 0.2 fF/um (metal 2 and 3 at minimum width with
fringe), with lengths taken from a 300 um by 200 um floorplan that has the input at the
left and the deserialiser at the right. Each group is commented in the netlist.

Ports
-----

Ports are listed in subcircuit order. Codes are static CMOS levels, with bit 0 as the LSB.
The four slicers are named ``evenp`` and ``evenm`` (even phase, +h1 and -h1 slicer) and
``oddp`` and ``oddm``.

=============================================  ======  ==========================================================
Port                                           Dir     Function
=============================================  ======  ==========================================================
``padp``, ``padn``                             in      data pads, AC coupled off chip
``ckp``, ``ckn``                               in      clock pads, 625 MHz pair, rail to rail
``ibias``                                      in      100 uA bias current
``pre``                                        in      precharge of the termination centre tap
``cal``                                        in      all slicers on ``clk_cal`` (offset calibration)
``qsel``                                       in      ``clk_cal`` half a period later when high
``cph0`` .. ``cph5``                           in      phase code of ``clk_cal``
``late0`` .. ``late6``                         in      delay code of ``clk_late`` in both phases
``boost0``, ``boost1``                         in      CTLE boost code
``th_<slicer>0`` .. ``th_<slicer>4``           in      threshold DAC code of one slicer
``th_<slicer>_sign``                           in      threshold DAC sign (low gives +h1 on ``*p``, -h1 on ``*m``)
``tr_<slicer>0`` .. ``tr_<slicer>5``           in      trim DAC code of one slicer
``tr_<slicer>_sign``                           in      trim DAC sign
``track``                                      in      phase detectors count selected decisions
``clr``                                        in      each rising edge clears all phase detector flags for about 1 ns
``rst``                                        in      holds the divider, ``wclk`` starts after its release
``word0`` .. ``word7``                         out     deserialised word, ``word0`` oldest
``wclk``                                       out     156.25 MHz word clock
``up_<slicer>``, ``dn_<slicer>``               out     fired flags of one slicer's phase detector
``lateup_<slicer>``, ``latedn_<slicer>``       out     late flags of one slicer's phase detector
``vdd``, ``vss``                               supply  1.2 V supply and ground
=============================================  ======  ==========================================================

The code ports come in the order ``evenp``, ``evenm``, ``oddp``, ``oddm``, each as five
threshold bits, threshold sign, six trim bits and trim sign. The flag ports come in the
same slicer order, each as ``up``, ``dn``, ``lateup``, ``latedn``.

Internal nets
-------------

The lane testbench probes these nets by their hierarchical names.

============================  ====================================================
Net                           Meaning
============================  ====================================================
``datap``, ``datan``          CTLE output, the slicer input pair of both phases
``clk_i``, ``clk_ib``         data clocks of the even and the odd phase
``clk_cal``                   calibration clock
``q_even``, ``qb_even``       even decision, select of the odd phase
``q_odd``, ``qb_odd``         odd decision, select of the even phase
``x<phase>.clk_s``            slicer clock of a phase
``x<phase>.opp`` .. ``onm``   return-to-zero outputs of a phase's two slicers
============================  ====================================================

Lane testbench
--------------

``benches/lane.py`` carries PRBS7 through one channel into the whole lane in ngspice and
prints the lane figures. It is run from the project root as
``python3 benches/lane.py --channel long`` (or ``short``). Under the sign-off command it
reads the corner header, the leaf netlist and its run folder from ``SIGNOFF_HEADER``,
``SIGNOFF_NETLIST`` and ``SIGNOFF_DIR``. By hand it takes ``--corner`` and ``--rundir`` and
uses the kit header of that corner with ``build/netlist/*.spice``. The channel subcircuit
comes from ``build/channel``, so ``make channels`` must have run.

The lane transient runs with a 2 ps step, a 30 ps maximum step and twice ngspice's default
truncation error tolerance (``trtol`` 14), on ngspice's default solver.

The deck places the following around ``rx_lane``.

====================  ==================================================================
Part                  Testbench element
====================  ==================================================================
transmitter           PRBS7 from seed 0x7F, 2.0 Vppd open circuit from 50 ohm a side,
                      40 ps 20-80 % edges, at zero differential until the first bit
channel               ``channel_long`` or ``channel_short``
pad capacitance       a capacitor a pad making up 200 fF with the rx_esd capacitance,
                      which is simulated at 625 MHz and the centre-tap voltage in the same
                      command
clock                 rail to rail pair from 50 ohm a side, 50 ps 20-80 % edges, rising
                      ``ckp`` at the sampling delay after the transmitter's bit boundary,
                      with no bench capacitor beside the pads' rx_esd
bias                  100 uA with 1 Mohm in parallel
static controls       DC levels through 1 kohm, ``pre``, ``cal``, ``qsel``, ``track`` and
                      ``clr`` low
reset                 ``rst`` released 3.5 clock periods after the first clock edge and
                      the search time
threshold search      current source from ``datan`` to ``datap``, zero after the search
supply                one source, its current recorded
outputs               10 fF on every word bit and ``wclk``, 5 fF on every flag
====================  ==================================================================

The data part is 16 settling and 127 compared bits in whole words, plus the channel
delay, the divider start and the read delay of the last word, 160 UI on the long channel.
The first word clock edge after the data reaches the pads may come up to a word after the
divider start, so the last compared word is presented up to a word before the end. With
the threshold search ahead of it the transient is 208 UI long on the long channel.

Codes
~~~~~

The lane runs on the codes that the real logic finds on the link model of the same corner.
Before the lane transient the command makes the link model's block simulations with the
same header and netlists (``enatrim.link.measure_parameters``), then trains ``rx_logic``
once in Icarus under cocotb on that corner's ``LaneModel`` for the channel, with no slicer
mismatch (``train`` of ``benches/logic.py``). The training runs from reset through the
offset step and the boost and threshold search into tracking, and the codes it holds then
are applied to the lane as static levels.

=====================  =================================================================
Code                   Source
=====================  =================================================================
CTLE boost             the boost code of the trained logic
threshold code         the trained signed h1 code, on all four threshold DACs
trim codes             the trained signed trim code of each slicer
sampling delay         the model's sampling phase at the trained boost
                       (``enatrim.link.sampling_phase_ps``) less the measured delay from
                       ``ckp`` to ``clk_s``, modulo one UI
=====================  =================================================================

The codes are printed before the lane transient, and ``results.json`` holds them with the
model's sampling phase, the training trace and the word clocks at which each training
state began. The bench exits non-zero without a figure when the block simulations or the
training cannot run, when the training ends before tracking, or when it reports
``no_code`` or ``lock_timeout``. It has no codes of its own to fall back on.

``--boost``, ``--h1-code`` and ``--clock-delay-ps`` replace the trained codes for hand
sweeps, and ``--parameters FILE`` trains on a saved parameter set instead of simulating the
blocks. All four are refused under the sign-off command.

Slicer thresholds
~~~~~~~~~~~~~~~~~

The eye is taken against each slicer's input-referred threshold at its codes. The
thresholds are measured in the same ngspice session and the same transient as the data,
on the same ``rx_lane`` instance, before the first bit leaves the transmitter. While the
pads rest at zero differential, a bench current source from ``datan`` to ``datap`` sets
the slicer input. Its current is the wanted level divided by twice the CTLE output
resistance from the input deck, and the threshold is read from the sampled input, so that
resistance only scales the levels.

The level changes halfway between consecutive edges of the two phases. After two settling
periods both slicers of a phase take its first two edges together, at -300 and +300 mV,
and each must decide 0 and 1 there. The p and m slicers then take the phase's edges in
turn, so every slicer has one turn in two clock periods. Each of its ten following turns
is placed in the middle of its bracket, which ends 0.59 mV wide. The threshold is the
middle of the sampled inputs at the last levels below and above it. An undecided slicer (neither output fired within
1.5 UI) closes the bracket at that level.

The bench pauses the transient before every level that rests on a decision, reads the
slicer outputs written so far, sets the following levels with ``alter`` and resumes. The
current falls to zero half a UI after the last search edge, which leaves the source an
open circuit for the data. The transmitter and the ``rst`` release are delayed by whole
words, so the data meets the same clock and word phases as it would without the search.
The delay is the shortest that keeps the transmitter's first edge off the pads until 2 UI
after the last search edge, counting the channel's delay. The transmitter therefore starts
before the search ends on the long channel (a delay of 38.4 ns there and 44.8 ns on the
short channel, at the lane's clock delays at typical). The levels are not
stepped through the CTLE because a level there does not settle within a clock period
(its DC gain lies well below its gain at the step).

Measurements
~~~~~~~~~~~~

The received words are read a quarter word period after each rising ``wclk`` edge that
follows the first bit's arrival at the pads. The word bits are aligned to the transmitted
sequence, and the bits after the 16 settling bits are compared. The channel delay is the
median lag of the pad zero crossings behind the transmitter's bit boundaries. A word's
latency runs from its first bit's start at the pads (the transmitter's bit start plus the
channel delay) to the ``wclk`` edge that presents it, and the figure is the worst over the
compared words. The energy is the supply and bias energy between the first and the last
compared word's ``wclk`` edges, divided by the bits in that time.

Each slicer's decision at each edge of its phase's ``clk_s`` is read from its
return-to-zero outputs, and the select at half a UI after the edge tells whether the mux
passed it. The eye uses the CTLE output differential at each ``clk_s`` edge, the
transmitted bit for that edge from the alignment of the selected decisions, and each
slicer's selected decisions only. The figure is the worst slicer's eye.

=====================  ===================================================================
Printed figure         Meaning
=====================  ===================================================================
``errors``             bit errors of the transistor word over the compared bits
``bits``               compared bits (127 unless the record ends early)
``eye_mv``             worst slicer's vertical eye at its input, relative to its threshold
``latency_ui``         worst pad-to-``wclk`` latency of the compared words
``energy_pj``          supply and bias energy per bit
``model_eye_mv``       the link model's eye, taken as the lane's (see below)
``model_error_pct``    ``100 * |model_eye_mv - eye_mv| / eye_mv``
=====================  ===================================================================

The model's eye is computed after the transient for the same PRBS7 bits, at the lane's own
``clk_s`` edges, with the lane's boost code. Each slicer's model input is the pulse sum of
the transmitted bits at those instants (``enatrim.link.pattern_inputs_mv``), and the eye is
taken with ``measure.eye_mv`` over the same selected decisions, the same expected bits and
the thresholds that the lane measured (``enatrim.agreement``). The comparison therefore
covers the slicer input alone, and the model's slicer and DAC figures do not enter it. A
closed lane eye leaves no reference, so the bench then exits non-zero after printing the
other figures.

The command exits non-zero on an ngspice error, a missing or garbled record, a threshold
outside the search range, a slicer that decides 0 above a level at which it decided 1, a
search level due before the decision it rests on, fewer compared bits than asked for, or
a failed training. Further figures are
written to ``results.json`` in the run folder: the per-slicer eyes and thresholds,
least-squares cursors of the slicer input, the channel delay, the slicer clock delay, the
transient's analysis time, the user CPU seconds of the block simulations, the training and
the lane (``cpu_user_s``), and a scan of the eye with every sampling edge moved by -400 to
+350 ps. ``slicer_errors`` counts the selected slicer decisions that differ from the
transmitted bits over the compared window, and an undecided selected decision counts as an
error there (``slicer_undecided`` gives how many). The scan resamples the
same slicer-input record with the slicer chosen by the previous transmitted bit, so it
ranks sampling phases but does not replace a run at the chosen phase.

``--plot FILE`` writes the slicer-input eye folded at 2 UI with the four thresholds.

Stand-ins
~~~~~~~~~

``benches/standins.sp`` holds behavioural models of every leaf with the leaf's name and
ports, built from B-sources, switches and ideal delay lines. They were used to bring up the
testbench before the transistor leaves existed. ``--standins`` replaces every leaf by its
stand-in, and ``--standins slicer,thdac`` only the named ones. The stand-ins are refused
under the sign-off command, and no figure of the design is taken from them.

Link model
==========

The link model (``enatrim/link.py``) describes the receiver lane from the pads to the slicer
decisions with figures taken from block simulations at one corner. It gives the
peak-distortion eye of each channel with the loop-unrolled first tap, the sampling phase and
the h1 code, the residue at the calibration clock, the voltage and timing budgets and an
error-rate estimate. Its lane class (``LaneModel``) takes the slicer decisions and the
phase-detector flags once a word clock, so that the logic's offset and search loops can be
closed around it under cocotb. Every figure in this document comes from the model.

Parameters from block simulations
---------------------------------

``measure_parameters(header, netlists, rundir)`` runs the decks below through the given
header and netlists and returns the parameter set as a dict. ``save_parameters`` and
``load_parameters`` write and read it as JSON. The decks run one at a time on one ngspice
thread, because the sign-off command already runs benches side by side. A hand run can ask
for more workers with ``ENATRIM_LINK_WORKERS`` or ``--workers``, and the model and logic
benches then run their cocotb processes side by side as well.
The bias current is 100 µA from a source with 1 MΩ in parallel in every deck that holds the
bias block, and every code and control is a static logic level.

Each deck is a part of the set, and ``parts=`` runs only the named ones (all of them by
default). The pad deck runs whenever a front end does. A set with fewer parts names them in
``parts`` and holds None in place of the figures it lacks, and the model raises
``ParameterError`` where it would need one of them. A set without ``parts`` (written before
parts existed) holds all of them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Deck
   * - ``clocks``
     - clock delays
   * - ``threshold_dac``, ``trim_dac``
     - one DAC transfer deck each, two slicer copies that walk the codes
   * - ``front_long_0`` to ``front_long_3``, ``front_short_0`` to ``front_short_3``
     - front end of one channel at one boost code
   * - ``decision``
     - slicer offset and decision time

The offset bench needs ``front_long_2``, ``clocks`` and ``decision``, and the resolve bench
the parts of ``h1_parts("long")`` (the four long-channel front ends, ``threshold_dac`` and
``decision``). Without a threshold DAC in the set, the sampling phase is chosen by the eye
of thresholds exactly at :math:`c \pm h_1`. On the typical set the long channel then samples
at 5420 ps at boost code 2, where the whole set gives 5440 ps, and the lane's default phase
(the best boost code's, 5420 ps) is the same either way.

The decks hold no mismatch. Every bench simulates the decks it needs at its own corner and
keeps them in its own run folder, and no bench reads the results of another.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Parameter
     - Deck
     - Taken as
   * - pad capacitor
     - rx_term and one rx_esd at the termination's common mode, AC at 625 MHz
     - 200 fF less the ESD diode's capacitance
   * - pulse response, each channel and boost code
     - transmitter (1.0 Vppd into 100 Ω, 50 Ω a side, 40 ps edges), channel, pads, rx_esd,
       rx_term, bias and CTLE, loaded by the input pairs of four slicers in precharge and
       46 fF of wire a side, driven with 100 bits of PRBS7 from rest
     - least-squares fit of the slicer input, see below
   * - slicer offset
     - one slicer with its threshold and trim DACs at code 0, driven from the CTLE's output
       common mode through the CTLE's output resistance (both from an operating point and an
       AC point of a CTLE in the same deck), outputs loaded by the mux and pd inputs
     - bisection on the differential input, 12 steps over ±100 mV
   * - decision time against overdrive
     - the same slicer at 0.1, 1, 3, 10, 30, 100, 300, 500 and 1000 mV from its threshold
     - clock at half supply to the firing output at half supply, both interpolated between
       time points, slower polarity
   * - sensitivity
     - from the decision times
     - overdrive decided in 800 ps on the log-linear curve through the measured points
   * - threshold and trim DAC transfers
     - two slicer copies in each DAC's deck, each with its own source pair and clock resistor
       and the threshold DAC wired as on the p slicer. One copy walks the positive codes and
       the other the negative ones, 0, 1, 2, 4, 8, 16, 31 (threshold) and 0, 1, 2, 4, 8, 16,
       32, 63 (trim), the walking DAC's code pins set by sources between bisections
     - bisection of each code in 7 steps over ±25 mV (0.39 mV), centred on the line from the
       copy's code 0 through the code below, relative to the same copy's code 0
   * - clk_cal after clk_i, clk_late after clk_s, clk_s after ckp
     - clkbuf and both clkmux with their loads (two pd clock inputs on each clk_late, see
       below), the clock pair rail to rail from 50 Ω with
       50 ps edges, starting at half supply, thirteen code windows of three clock periods
       after 24 ns of settling and one period after them
     - last edge of each window

Every slicer decision in these decks is the first evaluation from the precharged operating
point, which more than halves the cost of a bisection step. The slicer decks solve their
circuit's operating point once in a deck of their own and give every node's voltage as a
``.nodeset``, so that the operating point that starts each transient converges from there.
The solutions are those found without the guesses.

The pds load each clk_late through their clock input alone (``pd_clock_load``, taken from
the pd's netlist by the deck): the clock inverter and every transistor that clk_late or the
inverter's output gates, with their other drains and sources on their bulk. Against four
whole pds it makes clk_late 0.18 to 0.24 ps later at every late code and corner and leaves
clk_cal and clk_s unchanged (``make clock-load CORNER=CORNER``, schematic),
for a third of the clock deck's CPU time. The check must be run again when the pd changes. From 1 mV of overdrive up, its
decision times lie within 6 ps of those of the second evaluation in a two-cycle deck at
typical.

The DAC transfers and the cph line are measured at their single-bit codes and a few others.
The bit currents of both DACs are exact binary ratios in the schematic, so their transfer is
a smooth function of the code, with a step off zero and compression at high codes. The model
interpolates each sign linearly in the code between its measured codes. A fit of bit weights
is not used for the DACs, because through such a transfer it is not monotonic (it put trim
code 7 below code 1). The late line is a series of stages, so it takes every other code from a least-squares fit
of a base delay and bit weights, and keeps the measured codes as measured. The cph
interpolator is not additive, and the logic scans all its codes, so every cph code is
measured at qsel 0. It is measured through the cal path of a clkmux whose cal input is held
high, against the clk_s of a clkmux on the data clock, so the table holds the shift of the
slicers' instant from the data clock to the calibration clock. qsel swaps the interpolator's
two outputs after it, so qsel 1 is measured at codes 0, 16, 32, 48 and 63, each right after
the same code at qsel 0, and takes the qsel 0 table moved by the measured shift, interpolated
linearly in the code between them. The code steps by one from window to window, and a code
reached through a carry of three or more bits gets one or two more windows, because such a
carry disturbs the interpolator's coupling for several periods at the slow corner.
The late code has seven bits, the three fine bits below the four coarse ones. The fine bits
are measured alone at coarse code 0 and together at coarse code 4, where the late code sits
on the long channel, and the table holds all 128 codes. The parameter set records the largest
error of the late fit (``late_additivity_error_ps``). ``cal_additivity_error_ps`` is kept for
the format and holds the largest change of the qsel 1 shift from code 0.

The m slicers take the threshold DAC's transfer with the opposite sign, because their DAC
outputs are wired the other way round on the slicer, and the measured p wiring is mirrored
without another deck. A positive threshold code raises the p slicers' thresholds, and a
positive trim code lowers every slicer's threshold.

Pulse response
--------------

Bit :math:`m` starts at the transmitter at :math:`t_m = m T` with symbol
:math:`a_m = \pm 1` (:math:`a_m = 0` before the first bit), and :math:`T` is 800 ps. At
each phase :math:`\phi` of a 20 ps grid the slicer input samples
:math:`v(t_0 + \phi + jT)` are fitted by least squares as

.. math::

   v(t_0 + \phi + jT) = \sum_{k=0}^{K-1} p(t_0 + \phi + kT)\, a_{j-k} + c

where :math:`t_0` lies two UI before the channel's delay and :math:`K` is 24 cursors on the
short channel and 64 on the long one. The fitted :math:`p` is the pulse response at the
lane's own amplitude, so the CTLE's compression at 0.4 to 0.5 V is in it as the best linear
fit. The rms residual of the fit is kept beside each pulse.

Peak-distortion eye and sampling phase
--------------------------------------

At a sampling instant :math:`t_s` after the start of a bit, the cursors are
:math:`h_k = p(t_s + kT)`. The residual ISI after the unrolled tap is

.. math::

   R = \sum_{k \ne 0, 1} |h_k|

The p slicer decides after a 1 and sees :math:`c + h_1 \pm h_0` plus at most :math:`R` of
ISI, the m slicer decides after a 0 and sees :math:`c - h_1 \pm h_0`. With the unrolled
thresholds :math:`V_p = V_{os} + D(n)` and :math:`V_m = V_{os} - D(n)`, where :math:`D` is
the threshold DAC's transfer at signed code :math:`n` and :math:`V_{os}` the slicer offset,
the eye is

.. math::

   E = 2 \min_{s = \pm 1} \min\left(c + s h_1 + h_0 - R - V_s,\; V_s - (c + s h_1 - h_0 + R)\right)

which equals :math:`2(h_0 - R)` when the thresholds sit exactly at :math:`c \pm h_1`. For
every boost code the model scans :math:`t_s` over ±400 ps around the pulse peak in 20 ps
steps, takes at each instant the code :math:`n` with the widest eye, and picks the instant
with the widest eye (``sampling_phase_ps``). The boost code with the widest eye is the
channel's best, and ``model_h1_code`` returns its code.

``code_eye_mv`` gives the eye at one boost and signed code, at the boost code's own sampling
phase, which is where the lane samples once it is trained. ``training_loss`` sets it against
the channel's best over every boost and code. The model bench prints the eye at each channel's
trained codes as ``peak_eye_short_mv`` and ``peak_eye_long_mv``, and the larger of the two
channels' losses as ``train_loss_pct``, which the lane configuration holds to 10 %.

Residue at the calibration clock
--------------------------------

During calibration every slicer samples the steady 1100 preamble on clk_cal, which follows
each clk_i edge by the measured delay :math:`\Delta(q, n_{cph})`. The slicer input is

.. math::

   v(t) = \sum_m a_m\, p(t - mT) + c, \qquad a = \ldots, 1, 1, -1, -1, \ldots

and the residue is :math:`s = \tfrac{1}{2}(|v(t_s + \Delta)| + |v(t_s + \Delta + 2T)|)`.
qsel is taken as the logic takes it: clk_qb when the even decision equals the odd one after
it. Both alignments of the preamble to the even phase are worked out, and the worse is kept.
The architecture asks for :math:`s` of at most 30 mV at some cph code on both channels at
every corner.

Budgets and rate estimate
-------------------------

The model assumes 1.0 mV rms of Gaussian noise at the slicer input and 2.0 ps rms of
Gaussian jitter on the sampling clock. At a target rate of :math:`10^{-12}` (Q = 7.03) the
noise takes 7.0 mV from each side of the eye and the jitter 28 ps from its width. The offset
after trim is counted at the specification's 10 mV.

The rate estimate runs one PRBS7 period through the unrolled slicers at the best boost
code, phase and h1 code. Each bit's margin :math:`m_j` to the threshold of the slicer that
its transmitted previous bit selects gives

.. math::

   \mathrm{BER} \approx \frac{1}{127} \sum_j \tfrac{1}{2} \operatorname{erfc}\!\left(
   \frac{m_j}{\sqrt{2}\,\sigma_j}\right), \qquad
   \sigma_j^2 = \sigma_v^2 + \left(\dot v_j\, \sigma_t\right)^2

where :math:`\dot v_j` is the slope of the input at the sampling instant. It is an estimate
only: the noise and jitter are assumed, ngspice's devices are silent in transient, and a
wrong decision's effect on the next bit's slicer choice is not counted.

Per-bit slicer and lane
-----------------------

The slicer function (``Slicer``) decides each input against its threshold. The decision
time follows the measured decision times against the logarithm of the overdrive, continues
their first segment below 0.1 mV and keeps the time at 1000 mV above it. A decision that would take longer than the half
period (800 ps) never comes, so neither output fires.

``LaneModel(parameters, channel, sampling_phase_ps=None, seed=1)`` keeps the bit history and
is stepped once a word clock. Without a sampling phase it takes the model's own at the
channel's best boost code.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Meaning
   * - ``step(bits, controls)``
     - takes the 8 bits sent in this word clock (oldest first) and the controls cal, qsel,
       cph, late, track, boost, th and tr (th and tr four signed codes each)
   * - returned ``word``
     - decisions of the 8 bits sent in the previous step (word bit 0 oldest, even positions
       from the even phase), one word clock late because the last bits need the next word's
       precursors
   * - returned ``up``, ``dn``, ``lateup``, ``latedn``
     - flags that the pds hold when the logic samples them, from the decisions at word
       positions 4 to 7 of the same word, bit i for slicer i (0 evenp, 1 evenm, 2 oddp,
       3 oddm)
   * - ``offsets_mv``
     - input-referred offsets of the four slicers added to the measured one, may be set at
       any time
   * - ``extra_taps_mv``
     - {2: h2, 3: h3} added to the postcursors, may be set at any time
   * - ``set_trim_transfers(transfers)``
     - four trim DAC transfers (codes and shift_mv), each replacing the model's own for one
       slicer, or None to keep it
   * - ``residuals_mv(trims)``
     - input-referred offset of each slicer at the given trims with the thresholds at zero

The one word clock of delay matches the lane. The sampling instant of a bit lies 1.7 UI
(short channel) to 6.8 UI (long channel) after it leaves the transmitter, and the lane
presents the first bit of a word 10.3 UI after the pad, so a word reaches the logic at least
one word clock after its bits were sent. The logic delays the word and the flags by the same
two flops, which is right as long as the flags it samples come from the decisions of the
word it samples.

The late flags assume that clk_late and the decision share the timing of the blocks
measured: a decision sets its late flag when its decision time, taken from the measured
curve at the sample's overdrive, exceeds the measured delay of clk_late after clk_s at the
late code. The pd itself adds no delay, and every selected decision of a read is counted,
so a read's lateup is set when any of its selected ones is late. Above 300 mV the decision
time falls slowly (160, 154 and 148 ps at 300, 500 and 1000 mV at typical), while the short
channel's selected decisions at its best codes lie between about 380 and 700 mV, so the
search's late counts there rest on a few ps of the measured curve. Noise and jitter move
the overdrive and so the flag, and the late line carries no jitter of its own.

pd_clr holds every pd clear from the rising to the falling wclk, so the flags that the logic
samples at a rising edge hold only the decisions of the second half of the word clock before
it. Which four decisions those are depends on the deserialiser's delay against wclk. The
model takes word positions 4 to 7, and the logic's votes do not depend on the choice,
because every slicer sees both preamble values in any four bits and the history counts run
over whole words.

Each phase's mux passes the p slicer when the other phase's last decision was 1, and the
phase's latch holds its last value when the selected slicer does not decide. A pd counts a
decision when cal is high, or when track is high and its slicer is the selected one. up and
dn are set when op or on fires, lateup and latedn when the decision comes after clk_late
(the measured delay of clk_late after clk_s at the late code). With cal high all four
slicers take the same clk_cal instants, one every 2 UI. Every sample carries the assumed
noise and jitter from a generator seeded by ``seed``. A step takes 0.3 to 0.5 ms.

An own trim transfer may hold a few codes only, as the offset bench measures them. Between
measured codes it is interpolated linearly. Past the outermost code of a sign it continues
with the mean slope from the sign's smallest code to its outermost one, or with the other
sign's mean slope when the sign has a single code. The step off zero is far larger than the
steps after it, and a carry can reverse a short segment (a last segment from code 15 to 16
once sent trim code 63 to +136 mV), so neither is used for the slope. A sign with no code
takes the other sign's transfer mirrored.

``pattern_eye_mv(parameters, channel, boost, phase_ps, code, bits)`` gives the eye over a
transmitted pattern relative to the unrolled thresholds, taken as the lane bench takes its
own (``measure.eye_mv``). ``pattern_inputs_mv(parameters, channel, boost, bits, times_ps)``
gives the slicer input of a pattern at any instants after its first bit leaves the
transmitter, with the line at rest before it. The lane bench compares the model with the
transistors through it, at the lane's own sampling instants (rx_lane, Measurements).

Figures at typical
------------------

The parameter set at typical is ``tests/cases/link_typical.json``, written by
``make link-parameters`` (``benches/model.py --corner typical``), which also draws
``doc/plots/link_pulses_typical.png``. ``make model CORNER=name`` runs the same bench at any
corner. The figures below come from the model with that set.

Both channels take their widest eye at a boost code where the first postcursor is negative,
so the unrolled thresholds sit at a negative code. The sampling phase is the time from the
start of a bit at the transmitter source to its sampling instant. The lane clock delay is
that phase less the measured delay from ckp to clk_s, modulo one UI, which is the delay of
the clock source against the transmitter in ``benches/lane.py``.

============================================  ===========  ===========
Figure                                        Short        Long
============================================  ===========  ===========
best boost code                               2            3
sampling phase                                1380 ps      5460 ps
lane clock delay                              535 ps       615 ps
h1 code                                       -31          -3
main cursor h0                                463.0 mV     266.5 mV
first postcursor h1                           -134.0 mV    -11.1 mV
residual ISI R                                50.3 mV      45.0 mV
peak-distortion eye at the best codes         775.7 mV     442.2 mV
residue s, best cph code                      183.9 mV     0.4 mV
rms residual of the pulse fit                 16.4 mV      0.4 mV
============================================  ===========  ===========

Eye (mV) with the best code at each boost code's own sampling phase:

==========  =============  =============
Boost       Short          Long
==========  =============  =============
0           650.5 (-21)    80.2 (+11)
1           771.9 (-31)    232.9 (+3)
2           775.7 (-31)    377.4 (-1)
3           765.7 (-31)    442.2 (-3)
==========  =============  =============

The two tables above come from the set taken again with decision times to 1000 mV
(``make link-parameters``). The tables and figures below them in this section come from an
earlier set and were not taken again. The short channel's first postcursor now lies beyond the
threshold DAC's reach at boost codes 1 to 3, so its best code is -31.

The short channel's pulse at boost codes 2 and 3 fits the CTLE's output only to 11.5 and
20.4 mV rms, because the CTLE compresses the short channel's 0.5 V input, and its eye is
the less certain figure.

The residue meets the 30 mV of the architecture on both channels, 18.4 mV at cph 28 on the
short channel and 9.2 mV at cph 16 on the long one. The crossing moves 6.1 mV/ps on the
short channel and 1.5 mV/ps on the long one, and the cph step is 5.5 to 7.7 ps at typical.
The worse of the two preamble alignments is given at every code, and the two qsel tables lie
801 ps apart at code 0 and 800 ps at code 31. At the other boost codes the best residue is
285.6, 290.4 and 86.4 mV on the short channel (boost 0, 1 and 3), because their own sampling
phases put the crossing 522 to 662 ps after clk_i, beyond the cph range, and 0.9 to 2.3 mV on
the long channel. The residue (mV) at every cph code, each channel at its best boost code and
sampling phase:

=====  ========  ========     =====  ========  ========
cph    short     long         cph    short     long
=====  ========  ========     =====  ========  ========
0         357.2     144.7     16        284.7       9.2
1         355.6     136.4     17        277.4      16.1
2         354.2     128.4     18        262.0      26.0
3         353.1     122.5     19        250.1      33.4
4         350.6     109.5     20        226.9      47.8
5         349.5     103.6     21        209.7      54.9
6         347.2      94.4     22        186.5      64.6
7         345.4      87.5     23        169.4      71.8
8         341.1      72.2     24        124.0      86.6
9         338.3      65.6     25        100.6      93.5
10        334.2      55.9     26         68.9     102.7
11        331.2      48.7     27         41.8     109.2
12        322.4      34.4     28         18.4     121.8
13        317.4      27.0     29         47.8     128.2
14        310.5      16.9     30         91.5     136.5
15        303.6       9.5     31        122.6     141.9
=====  ========  ========     =====  ========  ========

Slicer and DACs at typical (schematic, no mismatch):

=================================================  ==========================================
Figure                                             Value
=================================================  ==========================================
input-referred offset                              0.02 mV
input common mode, source resistance               0.894 V, 303 Ω
decision time at 0.1, 1, 10, 100, 300 mV           518, 402, 300, 212, 182 ps
sensitivity (decided within 800 ps)                0.4 µV
threshold DAC at codes 1, 2, 4, 8, 16, 31          14.1, 19.1, 37.5, 69.9, 117.6, 157.0 mV
threshold DAC at codes -1, -31                     -14.5, -166.4 mV
trim DAC at codes 1, 2, 4, 8, 16, 32, 63           -13.3, -14.5, -19.5, -37.9, -69.9, -117.2, -159.8 mV
trim DAC at codes -1, -63                          12.9, 168.0 mV
clk_cal after clk_i, qsel 0, cph 0 and 31          307.2, 508.3 ps
clk_cal after clk_i, qsel 1, cph 0 and 31          1108.1, 1308.6 ps
clk_late after clk_s, late 0, 32, 39 and 120        83.0, 175.6, 193.9, 391.4 ps
clk_s after ckp                                    768.7 ps
fit error of the cph and late tables               1.6 ps, 7.2 ps
=================================================  ==========================================

Both DACs step by 13 to 14 mV at their first code and compress at high codes, so the model's
trim steps are 1 to 5 mV between the measured codes and 13 mV off zero. This is the DAC
design that stood when the set was taken, and the set must be taken again when the DACs
change.

Voltage budget (mV, one side of the eye) at the best boost code, phase and h1 code:

===================================================  ==========  ==========
Item                                                 Short       Long
===================================================  ==========  ==========
main cursor h0                                       519.0       295.5
residual ISI after the unrolled tap                  -56.0       -47.2
threshold quantisation, abs(h1) against the DAC      -0.1        0.0
offset after trim (the specification's limit)        -10.0       -10.0
noise, 1.0 mV rms at Q = 7.03                        -7.0        -7.0
slicer sensitivity                                   0.0         0.0
margin to the unrolled threshold                     445.8       231.2
===================================================  ==========  ==========

Timing budget (ps):

===================================================  ==========  ==========
Item                                                 Short       Long
===================================================  ==========  ==========
peak-distortion eye width at the best code           780         840
clock jitter, 2.0 ps rms at Q = 7.03, both edges     -28         -28
remaining width                                      752         812
===================================================  ==========  ==========

The eye width is the run of 20 ps phases within one UI of the pulse peak at which the eye
with its best code stays open, so a width of a whole UI means the eye is open at every phase
of that scan. The rate estimate is below :math:`10^{-30}` on both channels with the assumed
noise and jitter.

.. image:: plots/link_pulses_typical.png
   :alt: pulse responses at the slicer inputs for the four boost codes of each channel

Logic on the model
------------------

After the model's figures, the model bench runs the real logic (rx_logic under cocotb on Icarus) on the
corner's ``LaneModel``, long channel, through ``train`` in ``benches/logic.py``. Two runs end with the offset
step, one with every slicer at +40 mV and one at -40 mV. A third trains fully with the logic bench's default
offsets, adds 20 mV to every slicer 32 word clocks into tracking and records the received bits against those
sent for the next 4000 word clocks of PRBS7. A fourth trains fully on the short channel with the same offsets.
The codes of the third and fourth runs give ``peak_eye_long_mv``, ``peak_eye_short_mv`` and ``train_loss_pct``.
Two runs go side by side.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - ``settle_positive_words``, ``settle_negative_words``
     - word clocks from the start of the offset step until every slicer's offset on the model is within 10 mV
       and stays there to the end of the step, 4001 when some slicer is outside at the end
   * - ``step_errors``
     - received bits that differ from those sent (at the best alignment) while the offset step is tracked
   * - ``peak_eye_long_mv``, ``peak_eye_short_mv``
     - peak-distortion eye at the boost and h1 codes that the training reached, at the boost code's own
       sampling phase
   * - ``train_loss_pct``
     - eye lost at the trained codes against the model's best over every boost and h1 code, the larger of the
       two channels

The bench also prints the trims, flags and offsets left, says when a start never settles, and says when the
step is not tracked to within 10 mV. It exits non-zero when a run cannot run.

At typical (``make model``, model with the real logic, the same figures with
``benches/model.py --load tests/cases/link_typical.json``):

========================================  ================================================
Figure                                    Typical
========================================  ================================================
settle_positive_words                     1088 (trims 30, offsets left -0.2 mV)
settle_negative_words                     1088 (trims -29, offsets left -0.1 mV)
step_errors                               0 in 31968 bits
offsets left after the 20 mV step         7.4, 5.3, 5.9, 7.7 mV (trims 9, -5, 4, -10 to 19, 5, 15, -1)
========================================  ================================================

These figures come from ``make link-parameters``, which runs the same bench and took the committed set. Every
trim follows the step, by 9 to 11 codes. The note on late-flag tracking records how tracking came to follow it.

Cost
----

Every bench simulates the parts it needs at its own corner, one deck at a time. With
``make model`` (schematic, one worker) the whole set took the CPU seconds below, and the
whole command, logic runs included, took 228, 221 and 236 CPU seconds at typical, slow and
fast.

============================  ==========  ==========  ==========
Deck                          Typical     Slow        Fast
============================  ==========  ==========  ==========
clocks                        32          32          34
threshold_dac                 53          47          48
trim_dac                      57          58          57
front_long_0 to 3, each       8           8           9 to 10
front_short_0 to 3, each      3           3           3 to 4
decision                      13          12          13
all decks                     199         191         203
============================  ==========  ==========  ==========

This is still above the aim of 3 CPU minutes a corner. The offset bench's parts
(``front_long_2``, ``clocks`` and ``decision``) come to about 55 CPU seconds, a lane's
(its own channel's front ends and every other part) to about 190 s on the long channel and
170 s on the short one, and the resolve bench's (``h1_parts("long")``) to about 100 s. The
notes link model cost and block simulation cost record how the decks came down from about
650 CPU seconds a corner.

Tests
-----

``tests/test_link.py`` checks the model with known answers: a pulse recovered by the fit
from a synthetic record, the eye of a pulse with known cursors, a negative first postcursor
taking a negative code, a swapped threshold sign closing the eye by :math:`4h_1`, the worse
of the two slicers in both orders, a lossless channel with its full eye, the residue at the
crossing and at the bit centre, the slicer's decision time and sensitivity, the clock
readers on synthetic edges, the DAC and delay tables, the lane passing PRBS7 and erring
with the wrong code sign, calibration votes that follow the offset and the trim, tracking
that counts only selected and late decisions, flags from the second half of the word only,
late ones outnumbering late zeros above a positive offset (and the reverse), a slicer with
its own trim transfer, DAC tables that stay monotonic through a compressed transfer, and
garbled or missing parameter sets, logs and bit lists, which must fail. It also runs the
lane on the committed typical set. For sets of some parts only it checks that the offset
parts run the calibration and refuse other boost codes, threshold codes and trims without a
transfer, that the h1 parts give the code of the whole set, the order of the decks and the
refusal of unknown parts, and the sampling phase on the ideal eye. Own transfers measured at
a few codes are checked between and past those codes, past a reversed carry, with one code
or none on a sign, and garbled.

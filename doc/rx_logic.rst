rx_logic
========

rx_logic is the receiver's synthesisable SystemVerilog (``rtl/``, one module a file). It runs on the word clock
wclk (156.25 MHz) with the active-low reset rst_n, takes the 8-bit word from the deserialiser and the sixteen pd
flags, and drives every code of the lane. It contains the gearbox from 8 to 16 bits, a PRBS7 checker, the pd
synchronisers and clear, one offset loop per slicer, the calibration-phase scan, the h1 and boost search, the
late-code control, the training sequencer and the register block.

Slicers are numbered 0 evenp, 1 evenm, 2 oddp, 3 oddm in every bus. word[0] is the oldest bit, and even word
positions come from the even phase.

Modules
-------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Module
     - Function
   * - rx_logic
     - top level, register overrides, sign and magnitude conversion of the signed codes
   * - gearbox
     - two words into data[15:0] on oclk = wclk/2, data[0] the oldest bit
   * - prbs_check
     - self-synchronising PRBS7 checker (x^7 + x^6 + 1), error count per word
   * - pd_sync
     - two-flop synchronisers on the sixteen flags, and pd_clr
   * - vote_filter
     - majority vote over 8 reads of one slicer
   * - offset_loop
     - per slicer: calibration probes, coarse and fine search, tracking steps, flag
   * - history_balance
     - per slicer: running counts of the bits two and three before its selected ones and zeros
   * - late_hold
     - late code during tracking
   * - h1_search
     - late-code bisection, boost and h1 scan scored on PRBS7 errors and late flags, the ranking and placement
   * - sequencer
     - training steps, qsel read, cph scan, lock and its time-out
   * - reg_block
     - registers

Training sequence
-----------------

.. list-table::
   :header-rows: 1
   :widths: 10 14 56 20

   * - Step
     - Transmitter
     - Action
     - Ends
   * - reset
     - any
     - pre high, cal and track low, every code at its reset value
     - reset_words word clocks (32768 by default)
   * - offset
     - 1100 preamble
     - qsel read, cph scan at trims of +63 and -63, then one coarse and fine search per slicer at the chosen
       cph, cal high, thresholds zero
     - exactly offset_words word clocks (4000 by default)
   * - lock
     - PRBS7
     - cal low, data clocks, wait for lock_words error-free words that contain a 1
     - lock, never a time-out
   * - search
     - PRBS7
     - track high with the trims frozen, the late code bisected, every boost code and every h1 code from -31 to
       31 scored on PRBS7 errors and on the late flags of the selected slicers
     - all 329 measurements taken
   * - track
     - PRBS7 or traffic
     - track high, late-flag votes with 1-LSB trim steps, late code control
     - reset

The transmitter must hold the preamble until the offset step ends. The receiver cannot tell when it does, so
the length of the reset and offset steps is the preamble length that the datasheet must state.

Offset step
-----------

The step opens with 4 words with cal low, then 16 words in which every even decision is compared with the odd
decision after it. When more pairs are equal than unequal, the preamble crossings lie 1.5 UI after the even
clock and qsel = 1 (clk_qb), otherwise qsel = 0 (clk_q). The read is taken with the thresholds at zero and the
reset boost, so the first bit after a run of the preamble must be decided correctly without the DFE.

cal is then raised and cph is scanned from 0 to 63. At each code every trim is forced to +63 and one vote is
taken, then to -63 and another vote is taken. A slicer passes at a code when it votes up at +63 and dn at -63.
The score of a code is the number of slicers that pass. The logic takes the longest run of consecutive codes
with the highest score and sets cph to its middle (the lower of the two middle codes for an even run). A slicer
that passes nowhere does not hold back the others. The scan's votes skip the vote settle time, because at trims
of +63 and -63 every slicer saturates and a stale read from the other end cannot turn a majority of five in
eight. Each vote then costs 12 to 13 word clocks and the scan about 1600.

A slicer whose offset lies far beyond the trim range decides wrongly on the data clocks too, and through the
DFE muxes it can spoil the qsel read. When no code passes for all four slicers, the scan is therefore repeated
with the other qsel, and the better of the two runs sets both qsel and cph. The two scans take about 3200 word clocks
and leave about 800 for the search.

Every offset loop then starts from trim 0. The coarse search steps 8 LSB against a one-sided vote and hands
over to the fine search when the vote changes sign or is two-sided. The fine search steps 1 LSB to the lowest
code that votes up and to the highest code that votes dn, and sets the trim to their midpoint (rounded down).
The loop then freezes. A slicer is flagged (offset_flag) when a search needs a code beyond -63 or +63, or when
its loop has not finished when the offset step ends. A flagged loop keeps the code it had, so a slicer whose
search runs out of range keeps the range end, which is its best code.

When no slicer passes at any cph code in either scan, no search is started. Every loop is stopped at trim 0
and flagged, so the lane leaves the offset step with defined codes. This happens when clk_cal cannot reach the
preamble crossing (the short channel at typical and fast on the model), where a search at the scan's best code
would only walk every trim to a range end.

Trim polarity follows the trim DAC. A positive code lowers the slicer's threshold, so a one-sided up vote (only
op fired) decreases the trim code and a one-sided dn vote increases it.

Votes
-----

The pds are read once a word clock through two-flop synchronisers. pd_clr is high from every rising wclk to the
next falling one, right after the first synchroniser stage has taken the flags. The lane's clrpulse turns each
rising edge of pd_clr into a level clear of about 1 ns (0.65 to 1.33 ns over the corners), so a read holds the
decisions of the rest of the word clock, more than 3.2 ns and two or more of each slicer at any clk_cal phase.
The logic runs on wclk alone and cannot make a pulse that short itself. A vote waits vote_settle word clocks
after its code changes and then reads 8 times. It is up when at least 5 reads had up set and dn clear, and dn when at least 5
had dn set and up clear. Otherwise it is two-sided.

Tracking
--------

In tracking cal is low and track high, so each pd counts only the decisions of its selected slicer. A read is
qualified when it holds both a selected one and a selected zero (up and dn set). Each loop counts its qualified
reads. Its late balance counts the reads with only lateup set against those with only latedn set, over its own
qualified reads and over those of the other slicer of the same DFE phase. A vote is taken when at least 8 of
its own qualified reads have been counted and the history counts are balanced. The trim steps when the late
balance is at least 4 and more than one eighth of the reads counted for it. Then every count is cleared,
whether a step was taken or not. After 64 qualified reads without balance the counts are cleared with no vote.

Late ones outnumber late zeros when the slicer's threshold lies too high (the ones then have the smaller
overdrive), so a majority of late ones increases the trim code, which lowers the threshold, and a majority of
late zeros decreases it. A step beyond -63 or +63 flags the slicer and leaves the trim at the end.

Tracking holds the offsets found in calibration and follows an offset that both slicers of a phase gain
together. A vote on one slicer's flags alone would move its threshold to the middle of its own eye, which lies
off the calibrated offset by the error of the h1 code. That error leans the late flags of the p and m slicers
by equal amounts in opposite directions, so their sum is balanced at the calibrated offsets. On the long
channel at h1 code 0 the p slicers alone lean about as far as a 20 mV offset would. A change of the difference
between the two slicers' offsets after calibration is not corrected.

The history counts are kept per slicer from the received words. For every selected one of the slicer, the
count for the bit two earlier is raised when that bit was 1 and lowered when it was 0, and likewise for the bit
three earlier. Selected zeros have their own two counts. The counts run across windows and are balanced when
all four lie within balance_tolerance (2 by default), or within a quarter of the window's qualified reads when
that is larger. PRBS7 wanders a few counts either way over a long window, while repeating traffic adds to a
count at every word and never comes back. They are counted over every word in tracking, not only
over the qualified reads, because PRBS7 is balanced over whole words but its qualified reads are not, and
counting only those would block almost every PRBS7 vote. Repeating traffic such as 1100, 1010 and the bytes
01011000 and 01011111 is never qualified or never balanced, so it cannot walk a trim.

The late code is shared by all slicers. Its seven bits hold the coarse code of clkmux in late[6:3] and the
fine code in late[2:0], so one step of the code is one fine step of clk_late (about 2.6 ps at typical). A step
that small is needed because a 20 mV offset moves the decision times of the selected ones and zeros apart by
only a few ps, and the selected decisions spread over less than 10 ps. The code starts from late_start (64 by
default, coarse code 8) when tracking begins. Every 32 qualified reads of the four slicers it is raised (clk_late
later) when more than 24 of those reads had both late flags set, lowered when more than 24 had no late flag,
and held otherwise. The first move is 16 codes and the step halves at every turn down to one code, so the code
reaches the decisions' spread within a few hundred word clocks and is then held where only some selected
decisions are late.

Lock
----

The lock detector counts consecutive error-free words and needs at least one nonzero word among them, because
the self-synchronising checker passes a stream of zeros. After lock_timeout_words word clocks without lock,
lock_timeout is set and stays set, the attempt count rises, boost steps by one and, on every fourth attempt, h1
steps through 0, 8, -8, 16, -16, 24, -24 and back to 0. The search is never started without lock.

Search
------

The search asserts track with every trim frozen, so each pd counts the decisions of its selected slicer only,
and it sets the late code itself. Each measurement waits search_settle word clocks after its codes change and
then counts over search_words word clocks:

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Count
     - Content
   * - errors
     - PRBS7 checker errors. A code is error-free when no word had an error and at least one word had a 1.
   * - fired reads
     - reads of a slicer that hold a selected decision (up or dn set)
   * - late flags
     - lateup and latedn set in the reads of all four slicers, so a read gives up to two
   * - balance
     - late ones of the p slicers and late zeros of the m slicers, less late zeros of the p slicers and late
       ones of the m slicers

A positive balance says that the h1 code lies above the centre of the sub-eyes, because the p slicer's ones
and the m slicer's zeros then have the smaller overdrive. An offset common to both slicers of a phase moves
their late flags in opposite directions and leaves the balance unchanged.

The search runs in four steps:

.. list-table::
   :header-rows: 1
   :widths: 18 28 54

   * - Step
     - Codes
     - Result
   * - late code
     - reset boost and h1
     - bisection over the late code in 7 measurements. The code moves later while the late flags are at least
       a quarter of the fired reads, so clk_late ends just inside the smallest overdrives.
   * - reset boost scan
     - reset boost, h1 from -31 to 31
     - the h1 code placed at the reset boost
   * - late code
     - reset boost and that h1 code
     - the late code held for the last step
   * - scan
     - every boost code, h1 from -31 to 31
     - boost and h1

At each boost code the longest run of error-free codes is taken and h1 is placed where the balance changes
sign: past the codes whose balance is negative, at the middle of those with zero balance (the lower middle
code for an even count), or at the run's last code when every balance is negative. A run clipped by the DAC
thus puts h1 at the DAC's end when the centre of the sub-eyes lies beyond it and the late flags show it.
When the codes with zero balance reach the DAC's end, their middle is taken, although the centre may lie
beyond it (the short channel at typical and fast on the model). The boost codes are ranked by
the fewest late flags at any code of their run. A tie goes to the run with more codes that have no late flag,
then to the fewest late flags summed over all 63 codes of the boost, then to the lower boost code. When no
code is error-free, no_code is raised and the reset codes are kept.

The late code is taken from the lane because a fixed code cannot serve both channels. On the model at typical
the selected decisions at the best codes have overdrives of about 380 to 700 mV after the short channel and
240 to 300 mV after the long one, and a late code outside the overdrives of the codes compared makes every
count zero or full. The second bisection is taken at the reset boost's placed code, which lies near the final
one on the model. The search takes 47376 word clocks with the default registers, (7 + 63 + 7 + 252)
measurements of 144 word clocks.

Reset values
------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Code
     - Value
   * - boost
     - 2
   * - h1
     - 0 (and zero while cal is high)
   * - trims
     - 0
   * - cph
     - 32
   * - qsel
     - 0
   * - late
     - 64

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Dir
     - Description
   * - wclk
     - in
     - word clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - word[7:0]
     - in
     - deserialiser word, word[0] the oldest bit
   * - up[3:0], dn[3:0], lateup[3:0], latedn[3:0]
     - in
     - pd flags, bit i from slicer i, asynchronous
   * - pd_clr
     - out
     - clear request, high for the first half of each word clock; its rising edge starts the lane's clear pulse
   * - pre
     - out
     - centre-tap precharge, high during the reset step
   * - cal
     - out
     - slicers on clk_cal, pds enabled
   * - qsel
     - out
     - 1 selects clk_qb, 0 clk_q
   * - track
     - out
     - pds enabled by the select, in the search and in tracking
   * - cph[5:0]
     - out
     - clk_cal phase code, higher is later
   * - late[6:0]
     - out
     - clk_late delay code, higher is later: coarse code in [6:3], fine code in [2:0]. The search's own code
       while it runs.
   * - boost[1:0]
     - out
     - CTLE boost code
   * - th_code[19:0], th_sign[3:0]
     - out
     - threshold magnitude (5 bits per slicer, slicer 0 in [4:0]) and sign (1 negative), one h1 code on all four
   * - tr_code[23:0], tr_sign[3:0]
     - out
     - trim magnitude (6 bits per slicer, slicer 0 in [5:0]) and sign (1 negative)
   * - data[15:0]
     - out
     - received data, data[0] the oldest bit, changes on the falling oclk
   * - oclk
     - out
     - wclk/2
   * - reg_addr[5:0], reg_wdata[15:0], reg_we
     - in
     - register port, written on the rising wclk while reg_we is high
   * - reg_rdata[15:0]
     - out
     - register read data, one wclk after reg_addr
   * - offset_flag[3:0]
     - out
     - slicer whose search hit a range end, did not converge, or whose tracking ran out of range
   * - lock_timeout
     - out
     - a lock attempt timed out (sticky until reset)
   * - no_code
     - out
     - no error-free code in the search
   * - trained
     - out
     - training reached track

Negative codes leave the logic with a nonzero magnitude only, so a sign bit never comes with a zero magnitude.

Registers
---------

Overrides take effect on the ports at once and leave the state machines running on their own codes. Signed
values are sign and magnitude, as on the ports (the sign bit above the magnitude). The found codes read back the
state machines' codes, not the overrides.

.. list-table::
   :header-rows: 1
   :widths: 8 20 10 12 50

   * - Addr
     - Name
     - Access
     - Reset
     - Bits
   * - 0x00
     - reset_words
     - RW
     - 32768
     - [15:0] length of the reset step in word clocks. A write right after rst_n rises shortens it.
   * - 0x01
     - offset_words
     - RW
     - 4000
     - [15:0] length of the offset step
   * - 0x02
     - lock_timeout_words
     - RW
     - 4096
     - [15:0] lock time-out
   * - 0x03
     - lock_words
     - RW
     - 16
     - [7:0] error-free words for lock
   * - 0x04
     - search_settle
     - RW
     - 16
     - [7:0] settle time of each search code
   * - 0x05
     - search_words
     - RW
     - 128
     - [9:0] scored words of each search code
   * - 0x06
     - vote_settle
     - RW
     - 4
     - [3:0] wait before the reads of a calibration vote
   * - 0x07
     - balance_tolerance
     - RW
     - 2
     - [3:0] largest history count for a balanced tracking vote
   * - 0x08
     - boost_override
     - RW
     - 0
     - [15] enable, [1:0] boost
   * - 0x09
     - h1_override
     - RW
     - 0
     - [15] enable, [5] sign, [4:0] magnitude
   * - 0x0A to 0x0D
     - trim_override 0 to 3
     - RW
     - 0
     - [15] enable, [6] sign, [5:0] magnitude
   * - 0x0E
     - cph_override
     - RW
     - 0
     - [15] enable, [5:0] cph
   * - 0x0F
     - qsel_override
     - RW
     - 0
     - [15] enable, [0] qsel
   * - 0x10
     - late_override
     - RW
     - 0
     - [15] enable, [6:0] late
   * - 0x11
     - late_start
     - RW
     - 64
     - [6:0] late code at the start of tracking
   * - 0x20
     - status
     - RO
     - 0
     - [2:0] step (0 reset, 1 offset, 2 lock, 3 search, 4 track), [3] locked, [4] trained, [8:5] offset_flag,
       [9] lock_timeout, [10] no_code
   * - 0x21
     - boost
     - RO
     - 
     - [1:0] boost found
   * - 0x22
     - h1
     - RO
     - 
     - [5] sign, [4:0] magnitude
   * - 0x23 to 0x26
     - trim 0 to 3
     - RO
     - 
     - [6] sign, [5:0] magnitude
   * - 0x27
     - cph
     - RO
     - 
     - [5:0]
   * - 0x28
     - qsel
     - RO
     - 
     - [0]
   * - 0x29
     - late
     - RO
     - 
     - [6:0]
   * - 0x2A
     - errors
     - RW
     - 0
     - [15:0] PRBS7 checker errors counted in track, saturating. A write clears it.
   * - 0x2B
     - lock_attempts
     - RO
     - 0
     - [7:0] lock time-outs since reset

Every other address reads 0. locked is live: it is set while the checker has seen lock_words error-free words
with a 1 among them. The checker counts every bit that disagrees with the two bits 6 and 7 before it, so one
wrong bit gives up to three errors.

Checks
------

``make rtl-lint`` reads ``rtl/*.sv`` with Yosys (read_slang), synthesises rx_logic and fails on any error or
latch. It prints the count of generic Yosys cells (9888, of which 1143 are flip-flops).

``benches/logic_reset.py`` runs ``benches/logic_reset.sv`` in Icarus. The testbench drives every input, holds
rst_n low for 4 clocks, releases it and samples every output bit 8 times over the next 4 clocks. It prints
``reset_unknowns``, the number of output bits that were x or z at any sample, and exits non-zero when it cannot
run.

``benches/logic.py`` (``make logic``) runs the cases of ``benches/logic_cases.py`` under cocotb on Icarus with
the real RTL. It is a command with no corner, and it reads the committed typical parameter set
``tests/cases/link_typical.json`` (written by ``make link-parameters``), which it names in its first line
(``make logic PARAMETERS=file`` takes another set). Each word clock the bench reads the codes from the ports,
steps the lane model (enatrim.link.LaneModel) with the next 8 transmitted bits and drives the word and the flags
it returns. Every case resets the logic and shortens the reset step to 64 word clocks by a register write. The
cases run in two cocotb processes, each with its own build, and a full training run follows in one of them. The
bench prints each case and the training run as ``pass`` or ``FAIL``, then ``failures`` (a case that did not run
counts) and ``reset_unknowns``, and exits non-zero when it cannot run.

The training run writes ``training/training.json`` in the run folder. It holds the codes (boost, h1, the four
trims, cph, qsel, late), the flags, the trims and residual offsets at the end of the offset step, the settle
time, the start of every step and the trace of every control change. The settle time counts word clocks from the
start of the offset step until every slicer's offset on the model (``LaneModel.residuals_mv``) is within 10 mV
and stays there to the end of the step. It is None when a slicer is outside at the end.

Other benches call two functions of ``benches/logic.py``:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Function
     - Result
   * - ``train(parameters, channel, offsets_mv, rundir)``
     - the content of ``training.json`` for one full training. ``until="lock"`` ends it with the offset step,
       and ``step_mv`` adds an offset step in tracking whose bit errors over ``step_words`` word clocks
       (4000 by default) are recorded.
   * - ``train_offset(parameters, offsets_mv, trim_transfers, rundir)``
     - trims, flags, cph, qsel, residuals and settle time that the offset step reaches on the long channel,
       with four offsets and four trim transfers (codes and shift_mv as measured, or None for the model's own)

``make training-trace`` runs one training with the bench's default offsets (12, -8, 5 and -15 mV, long channel)
and draws ``doc/plots/training_trace.png``, the four trims against word clocks with the training steps marked,
from the model.

The bit errors and the settle time are taken from the recorded bits and the trace by
``enatrim/logic_trace.py``. The offset that remains after a case is measured on a copy of the model, outside the
logic (``enatrim/offset_probe.py``). At the trims and cph that the logic reached, each slicer's offset is moved until
it just saturates up and just saturates down on the preamble, and the residual is minus the middle of the two
moves.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Case
     - Expectation
   * - settle_positive, settle_negative
     - +40 mV or -40 mV on every slicer: no flag, every residual within 10 mV at the end of the offset step
   * - calibration_short
     - short channel, offsets of 40, -40, 25 and -10 mV: no flag and every residual within 10 mV at the end of the
       offset step
   * - offset_beyond_range
     - slicer 2 set 30 mV beyond the offset that trim +63 removes (measured on the model alone at the middle of
       the cph codes that pass with zero offsets), the others
       at 20, -30 and 10 mV: slicer 2 flagged, the others unflagged and within 10 mV
   * - preamble_even, preamble_odd
     - 11 starting on an even bit gives qsel 1, on an odd bit qsel 0, and every slicer within 10 mV
   * - crossing_low_end, crossing_high_end
     - sampling phases (found on the model alone) that put the passing cph codes at code 0 or 63: cph inside
       the passing codes and every slicer within 10 mV
   * - long_preamble
     - preamble held 23438 word clocks (150 µs) past the offset step: still in lock with lock_timeout set, no
       search while the preamble lasts, then training reaches track with no_code low
   * - lock_retry
     - lock_timeout rises after one time-out, the attempt count and boost step, and PRBS7 then locks
   * - traffic_1100_1010
     - after training, 3000 word clocks of 1100 and then of 1010: the trims do not move
   * - traffic_repeating_bytes
     - the same with the bytes 01011000 and 01011111 and 20 mV each of h2 and h3 in the model
   * - offset_step_tracked
     - 20 mV added to every slicer during PRBS7 tracking: every trim moves by at least 3 codes and every
       residual is within 10 mV after 6000 word clocks. The bit errors (received bits against those sent, at the best alignment) and the
       checker errors are printed, not judged.
   * - late_from_early, late_from_late
     - late_start 0 (every decision late) or 127 (none late): after 2000 word clocks of tracking the late code
       has moved, and over the next 1000 at most 80 % of the qualified reads are late on both sides and at most
       80 % on neither
   * - search_long, search_short
     - no_code low, h1 inside the DAC range, and no checker error over 1000 words at the codes found
   * - search_no_code
     - every slicer forced to decide against its own sign during the search: no_code high and the reset
       codes kept
   * - search_known_pulses
     - the long channel's pulses replaced by triangles with main cursors of 150, 230, 190 and 170 mV at boost
       codes 0 to 3 and the same postcursors (-40, 15, -10 and 5 mV, precursor -6 mV), so boost codes 1 to 3
       are error-free over the whole DAC: boost 1 and an h1 code within 2 of the model's best code for it

Results on the model
--------------------

``make logic`` on the committed typical set gives the figures below (RTL on the link model).

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Figure
     - Value
   * - failures
     - 0
   * - reset_unknowns
     - 0
   * - training codes, long channel
     - boost 3, h1 -4, trims 9, -5, 3 and -9, cph 16, qsel 1, late 64
   * - search, long and short channel
     - boost 3 and h1 -4, boost 3 and h1 -28 (search_long, search_short)
   * - known pulses
     - boost 1 and h1 -12, the model's best boost and code
   * - settle time of the training run
     - 1060 word clocks
   * - 20 mV step in tracking
     - trims 9, -5, 3 and -9 to 23, 10, 18 and 4, offsets left -0.4, -2.2, 0.4 and -1.9 mV, 0 bit errors in
       47992 bits
   * - late code reached in tracking
     - 21 from 0 and 21 from 127
   * - cost
     - 3.4 CPU minutes (2.0 minutes of wall time in two processes on a shared machine)

The note on late-flag tracking records how the step came to be tracked.

.. image:: plots/training_trace.png
   :alt: the four trims against word clocks during one training on the model

The plot is drawn by ``make training-trace`` from one training on the model. The cph scan forces every trim to
+63 and -63 at each code, and the searches then settle at about 1230 word clocks into the offset step.

The logic fault ``tests/faults/logic_vote.patch`` makes the vote filter count a read in which both outputs
fired as an up read. Applied with ``patch -p1`` to a copy of the tree (a detached ``git worktree`` of this
design), it gives ``failures = 3`` in the same bench (settle_positive, offset_beyond_range and
crossing_low_end), against 0 on the clean tree.

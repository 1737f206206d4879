Logic bench on the link model
=============================

The logic and the link model were written side by side, the logic against a stand-in of the lane. This note
records what did not fit when the bench first ran the logic on ``LaneModel`` with the committed typical set, and
what was changed. The design failures that came out of the same runs have notes of their own (Trim table of the
link model, Boost ranking of the h1 search, Late-flag tracking on the link model, cph high end in the logic
bench).

Word delay
----------

``LaneModel.step`` returns the word of the bits sent in the step before. This was kept, because it matches the
lane. A bit is sampled 1.7 UI (short channel) to 6.8 UI (long channel) after it leaves the transmitter, and the
lane presents the first bit of a word 10.3 UI after the pad, so no word reaches the logic in the word clock in
which it was sent. The logic needs only that the word and the flags it samples on one edge come from the same
decisions, and it delays both by two flops.

pd read window
--------------

rx_logic holds pd_clr high for the first half of every word clock, so the flags it samples hold only the decisions
of the second half. The model returned flags for all eight decisions. The model was changed, and the logic was
kept, for the reasons given in the rx_logic document (Votes). ``LaneModel`` now sets flags only from word
positions 4 to 7. With four decisions a read, a slicer sees a qualified tracking read (a selected one and a
selected zero) in about one word clock in eight on PRBS7, against about two in five before.

Polarities
----------

The model's late flag compares the decision time from its slicer curve (at the overdrive of the sample, offset
included) with the measured clk_late delay of the late code. With a positive entry in ``offsets_mv`` the
threshold rises, the ones have the smaller overdrive and late ones outnumber late zeros, and the logic then
increases the trim code, which lowers the threshold. Both agreed already. The residual-offset probe of the bench
(``enatrim/offset_probe.py``) also takes a positive ``offsets_mv`` as a higher threshold, as the model does.
Tests in ``tests/test_link.py`` now hold both polarities of the late flags and the read window.

Parameters
----------

The logic bench is a command with no corner. It read its parameters from block simulations when run under
signoff, which made it a corner bench in all but name. It now reads ``tests/cases/link_typical.json`` and
prints that name first.

Trim range of the beyond-range case
-----------------------------------

offset_beyond_range sets one slicer 30 mV beyond the offset that trim +63 removes, measured on the model. The
measurement was taken at cph 16, where the long channel's residue at clk_cal is about 320 mV, and the probe
stopped because the slicer never saturated within its ±400 mV span. It is now taken at the middle of the cph
codes that pass with every offset at zero, and the case passes.

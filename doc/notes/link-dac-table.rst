Trim table of the link model
============================

Failure
-------

The first ``make logic`` on the committed typical set (``tests/cases/link_typical.json``) left slicers 12.7 to
19.1 mV from zero after the offset step in the cases settle_positive, preamble_even and preamble_odd, although
every search had converged and no slicer was flagged. The fine search sets the trim to the middle code between
the two saturation codes, which cancels the offset only where the trim transfer is monotonic and even.

Cause
-----

The model filled the codes between the measured ones (±1, 2, 4, 8, 16, 32, 63) with a least-squares fit of a
base step and six bit weights. The trim DAC steps 13.3 mV at code 1 and only 1.2 mV from code 1 to code 2,
because of the switch charge recorded in the note Trim DAC first step, and it compresses at high codes. Through
such a transfer the fit gives positive weights to the low bits, and the table came out far from monotonic:

======  ===========  ==================
Code    Bit weights  Interpolated
======  ===========  ==================
1       -13.3 mV     -13.3 mV (measured)
3       -5.2 mV      -17.0 mV
7       -2.3 mV      -33.3 mV
8       -37.9 mV     -37.9 mV (measured)
11      -28.7 mV     -49.9 mV
======  ===========  ==================

The bit currents are exact binary ratios in the schematic, so the real shift is a smooth function of the code,
and the fitted table was an artefact of the model, not of the DAC.

Fix
---

``enatrim.link.dac_table`` now interpolates each sign linearly in the code between its measured codes, for the
threshold DAC as well. The cph and late lines keep their fit of bit weights, because their stages add in series.
With the same logic and set, the four slicers of settle_positive end at 2.6 mV and those of the preamble cases
within 9.1 mV. The threshold DAC's table changed the short channel's peak-distortion eye from 921.8 to 925.0 mV
(``benches/model.py --load tests/cases/link_typical.json``), and the long channel's figures did not change.

The interpolated table is still a model between measured codes. The offset bench measures the trim transfer of
every slicer of its own, and ``train_offset`` in ``benches/logic.py`` takes those transfers in place of the
model's.

Boost ranking of the h1 search
==============================

Failure
-------

On the link model with the committed typical set, the search of the first logic chose boost 1 and h1 code 4 on
the long channel and boost 0 with h1 code 0 on the short channel (``make logic``, cases search_long and
search_short). Both were error-free, but the model gives boost 1 a peak-distortion eye of 235 mV on the long
channel against 394 mV at boost 2 and 496 mV at boost 3, and boost 0 673 mV on the short channel against 925 mV at
boost 2 (link model document, Figures at typical).

Cause
-----

The search ranked every unclipped range of error-free h1 codes above every clipped one, whatever their widths.
The threshold DAC spans about ±160 mV, so at the boost codes with the widest eyes every h1 code is error-free and
the range is clipped at both ends. Only a boost code with a narrow eye had an unclipped range, and it won.

Fix
---

Ranges are now ranked by the width seen, because a clipped range is at least as wide as seen. A tie goes to an
unclipped range, whose middle is known, and then to the lower boost code. The rule that the middle of a clipped
range is never taken is unchanged, so a range clipped at both ends still gives h1 code 0.

With the fix the long channel trains to boost 2 and h1 code 0 (``make training-trace``, and search_long and the
training run of ``make logic``), a model eye of 394 mV instead of 235 mV. Boost 2 and boost 3 both show all 63
codes error-free and tie, so the lower boost is taken, although the model's eye at boost 3 is 102 mV wider. The
short channel still trains to boost 0 and h1 code 0 (search_short), because every boost code shows all 63 codes
error-free there. Telling such codes apart needs a score that sees beyond the DAC's range, which the search does
not have, so the choice among tied boost codes remains open.

Threshold reading: passes that cross
====================================

In the CI run with the drawn core, the offset bench's first mismatch sample at fast stopped with "decisions are not monotonic (28.91 mV decided 0, 28.81 mV decided 1)". Both decisions were complete, and they came from two bisection passes of the same slicer at the same code.

Cause
-----

Near its threshold the extracted slicer keeps a trace of its previous decision, so two passes that approach the threshold from different histories can cross by a fraction of a millivolt. The reading treated any crossing as an error.

Fix
---

``enatrim/decision.py`` now takes a crossing no wider than the bench's resolution (0.5 mV for the offset bench) as the threshold's own spread and returns its middle. A wider crossing is still an error, and the tests cover both. ``signoff sim signoff/lane.toml offset --corner fast --samples 2`` then ran both samples to the end, with 1.51 and 4.29 mV after trim.

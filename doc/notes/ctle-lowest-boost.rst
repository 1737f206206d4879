Peaking of the lowest boost code
================================

Boost code 0 of the CTLE peaks by about 3.8 dB at 625 MHz, more than the short channel's 3 dB of loss, so the
short channel leaves the CTLE over-equalised at every boost code. At boost 0 its first postcursor is -72 mV at
typical, and the eye there is 650.5 mV against 775.7 mV at boost 2 (``make model CORNER=typical``, model). A
nearly flat code 0 was considered, and the CTLE was kept as it is.

The decision rests on three points.

- The search ranks the boost codes by the eye that the slicers see, so the short channel does not train to
  boost 0. It trains to the code where the unrolled tap takes the larger postcursor and the eye is widest
  (the results are in the note on the late-flag ranking of the search).
- The short channel's widest eye lies at boost 1, 2 or 3 at every corner on the model (boost 1 at slow), codes
  with far more peaking than a flat code 0 would have, so a flatter code 0 would not be the one trained. The
  eye at boost 0 is 603 to 672 mV over the three corners, four times the 150 mV that the specification asks.
- The long channel never uses code 0 (an eye of 51 to 133 mV). Code 0 would therefore serve only a channel
  flatter than the specification's short one, while a change of the CTLE reopens its block benches, the
  headroom rule, the model's parameter sets and both lanes.

The boost figures come from the model bench at each corner (``make model CORNER=typical``, ``slow`` and
``fast``). The peaking is the figure of the CTLE's AC bench, which was not run again for this note.

Bench transmitter start level
=============================

Cause
-----

The first PWL writer held the level of the first bit from time zero. The operating point then
charged each 100 nF board coupling capacitor to half the open-circuit swing, so the received
differential signal sat between -0.85 V and -0.05 V instead of being centred on zero. With a
10 us time constant through the two 50 ohm terminations, the offset does not decay within a
lane run, and every 1 was read as a 0 (short channel, 150 UI of 1100 and PRBS7, channel-only
ngspice transient).

Fix
---

The bench transmitter sources (enatrim.prbs transmitter, or waveform with rest set) rest
at the common mode until the start delay, and the first edge goes from zero differential to
the first bit. The coupling capacitors start uncharged, and a balanced pattern (1100, PRBS7)
stays centred. The same short-channel run then read all 144 sampled
bits correctly with at least 363 mV of differential margin at the best sampling phase.

rx_logic first cut
==================

The first cut of the logic was run under cocotb against a minimal development stand-in of the lane model,
because the project's model did not exist yet. The stand-in is not part of the repository, so the failures below
are recorded by cause and fix, with no figures. The runs on the project's model are recorded in the note on
the logic bench on the link model.

Tracking votes blocked on PRBS7
-------------------------------

The history counts first ran only over the qualified reads (reads holding a selected one and a selected zero).
PRBS7 is balanced over whole words, but its qualified reads are not: the condition that a word holds both a
selected one and a selected zero favours some values of the bits two and three earlier. The counts drifted
steadily, were almost never within the tolerance, and a 20 mV offset step moved the trims by one or two codes
in 6000 word clocks. The counts now run over every word in tracking. The repeating-traffic cases still hold
their trims, and the same step is removed.

Tracking votes too strict
-------------------------

A step first needed a majority of all qualified reads to be late on one side only. Reads in which both a late
one and a late zero were seen are common at a mid late code, so a slicer with a large residual offset often
failed that test. A step now needs a net count of at least 2 one-sided late reads, with more than three
quarters of the one-sided reads on one side.

qsel read spoiled by a slicer far off
-------------------------------------

The qsel read uses the muxed decisions of all four slicers with the thresholds at zero. With one slicer far
beyond the trim range, every decision taken through that slicer was wrong, the equal and unequal pairs came out
even, and qsel was wrong for all four slicers. No cph code then passed and every slicer was flagged. When no
code passes for all four slicers, the scan is now repeated with the other qsel and the better run is kept.

Search scored a stream of zeros as error-free
---------------------------------------------

The self-synchronising PRBS7 checker predicts 0 from two zeros, so a lane that decides 0 at every bit scores
no error. A search code is now error-free only when a word with a 1 was seen in its span, as the lock detector
already required.

A huge second postcursor only delays PRBS7
------------------------------------------

The first no-code case closed the eye with large h2 and h3 in the model. At some codes the received stream was
the transmitted PRBS7 delayed by two bits, which the checker accepts, so a code was found. The case now forces
every slicer to decide against its own sign during the search, which gives 1010 (or all ones) at every code.

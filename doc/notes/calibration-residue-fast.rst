Calibration residue at fast after the clock changes
===================================================

In the CI run with the drawn core, the offset loop on the model did not settle at fast: settle_positive_words and settle_negative_words were both 4001. The long channel's best residue at clk_cal is 67.4 mV at cph 31, the end of the cph range, against the 30 mV that the trim range allows. So the logic found no passing cph code, flagged all four slicers and left their trims at zero. The short channel's best residue there is 311.5 mV, as it was before, which is listed.

The model's lane clock delay at fast moved to 743 ps on the long channel, because of the clock buffer's new first stage (clk_i about 19 ps later at typical), the ESD cells on the clock pads and the drawn core's clock load. That moved clk_cal against the preamble crossing, and the cph line's 142 ps range at fast no longer reaches it. The clock deck's repair did not change this (``make model CORNER=fast``). The cph line's range, or its base delay at fast, must be set again. This is listed with the cph step.

Trim DAC first step
===================

The trim DAC must have an LSB of at most 2.5 mV at the strongest corner (Enatrim architecture, Blocks and ports).
The first cut has a mean step of 2.1 to 2.4 mV, but its first step is 11.5 to 12.8 mV at every corner, and the
threshold DAC's code 16 lies about 7 LSB above a straight line (``benches/slicer_threshold.sp``, see the slicer
first cut).

Cause
-----

Both DACs sink current from the slicer's integrating nodes only while the slicer evaluates. When the clock rises,
the drain of every enabled bit's mirror is charged out of the integrating node, and integration lasts only about
25 ps at typical. That charge, not the DAC current, sets most of each step, so the steps follow the switched
capacitance rather than the binary currents.

Attempts
--------

Attempt 1 was run at the typical corner only, on copies of the cells, with thresholds taken on the twelfth
decision after start (the first cut's two-decision method agrees with it for the first-cut cell: trim +1 at
-11.96 mV, trim +63 at -133.2 mV).

.. list-table::
   :header-rows: 1

   * - Cell tried
     - Result at typical
   * - mirror gated at its source, unused bits dumped to vdd, bits built from 1.25 uA unit cells
     - first step of the wrong sign (+1.74 mV), because the drain chain's capacitance still dominates
   * - one mirror on each side with fixed drains, gated at the source, first-cut currents
     - no charge step, but about five times weaker (trim +63 at -11.0 mV on the twelfth decision)
   * - one mirror per bit with cascodes setting the sign, 5 uA trim LSB and 15 uA threshold LSB
     - ranges reached (trim +63 at -63 mV, threshold +31 at +130 mV), but four to six times the current and an
       offset that moves with the sign
   * - duplicated cascoded mirrors, 7.5 uA trim LSB
     - about 40 um of junction on each integrating node, which then recovers only to 0.45 to 0.6 V during
       precharge, so the slicer stops working

Steering the bit currents to a dummy node while the slicer precharges was not tried, because it keeps the DAC
current flowing outside evaluation, against the power rule of Enatrim architecture, Budgets.

Status
------

The first cut stays in the lane. The 2.5 mV LSB is not met and is listed in ``signoff/pending``. Two ways remain:
a DAC of whole unit cells with about 5 uA trim LSB and a slicer pair with less transconductance per microampere,
or a DAC whose step is set on purpose by binary-weighted switched capacitance.

The steered cell of the note trim DAC steering has replaced this cell.

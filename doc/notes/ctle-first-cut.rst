ctle first cut
==============

The loads, the degeneration, the pair's length, the tails and the boost capacitors described here were changed for headroom at large input (ctle headroom at large input). This note records the first cut.

Design
------

The CTLE is an NMOS differential pair (300 µm / 0.2 µm, 30 fingers) with 314 Ω rsil loads (1 µm × 44 µm) and one tail per source, each m = 40 of the nbias_ctle reference unit. An 841 Ω rsil resistor (0.5 µm × 60 µm) joins the sources and sets the DC gain. Because the loads and the degeneration are both rsil, the DC gain stays within 0.7 dB over the corners while the output common mode follows the rsil sheet resistance.

The boost capacitors lie across the sources. A fixed 0.39 pF cap_cmim sets the peaking of code 0. boost0 and boost1 each ground a pair of cap_cmim (1.33 pF and 2.66 pF per side) through NMOS switches to vss, which adds 0.67 pF and 1.33 pF across the sources. The switches sit at 0 V, so they always see the full gate drive. When a switch is open its capacitor node floats at vss through the off device.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp, inn
     - in
     - pads, common mode from rx_term (about 0.8 V)
   * - outp, outn
     - out
     - slicer inputs, outp - outn has the sign of inp - inn
   * - boost0, boost1
     - in
     - CMOS boost code, weights 1 and 2
   * - nbias
     - in
     - nbias_ctle from bias
   * - vdd, vss
     - supply
     -

The subcircuit port order is ``inp inn outp outn boost0 boost1 nbias vdd vss``.

Testbenches
-----------

``benches/ctle_ac.sp`` holds four lanes, one per boost code. Each lane drives the pads from 50 Ω per side through 100 nF, with the kit ESD diodes, a 148 fF pad capacitor and rx_term, and biases the CTLE from the bias block with its 100 µA source and 1 MΩ. Each output carries four slicer input devices (4 µm / 0.13 µm, drains at 1 V) and 20 fF of wire. The gain is taken between the CTLE pins. The DC gain is read at 1 MHz, the peaking is the gain at 625 MHz minus the DC gain, and the bandwidth is the highest frequency at which the gain is within 3 dB of its maximum.

``benches/ctle_pulse.sp`` uses the same lanes and applies an 800 ps pulse of 0.2 V open-circuit differential (0.1 V at the pads) with 40 ps 20-80 % edges. It writes the pad voltage and the four differential outputs to ``ctle_pulse.txt`` in its run folder (wrdata pairs of time and value). The differential output of the CTLE cannot exceed about 2 × 0.98 mA × 314 Ω = 0.62 V, and a pulse of 1.0 V open circuit already reaches that limit at code 3, so the small amplitude keeps the response linear for the link model.

Results
-------

=======  ====  ============  ============  ===============  ===============  =============
Corner   Code  DC gain (dB)  Peaking (dB)  Bandwidth (GHz)  Pulse peak (mV)  Output CM (V)
=======  ====  ============  ============  ===============  ===============  =============
typical  0     -3.51         3.14          8.6              124              0.894
typical  1     -3.51         8.07          5.3              183              0.894
typical  2     -3.51         10.56         4.6              218              0.894
typical  3     -3.51         11.95         4.3              241              0.894
slow     0     -3.20         4.61          6.6              141              0.721
slow     1     -3.20         9.62          4.1              206              0.721
slow     2     -3.20         11.69         3.6              244              0.721
slow     3     -3.20         12.75         3.3              269              0.721
fast     0     -3.92         1.73          12.9             104              1.041
fast     1     -3.92         5.80          7.4              152              1.041
fast     2     -3.92         8.43          6.3              181              1.041
fast     3     -3.92         10.11         5.9              201              1.041
=======  ====  ============  ============  ===============  ===============  =============

=========================  ========  ========  ========
Operating point            typical   slow      fast
=========================  ========  ========  ========
input common mode (V)      0.803     0.766     0.841
source voltage (V)         0.390     0.347     0.437
CTLE supply current (mA)   1.97      1.91      2.05
=========================  ========  ========  ========

The figures come from the schematic with ``python3 -m enatrim.spice benches/ctle_ac.sp --corner <corner> --rundir build/runs/ctle_ac_<corner>`` and the same with ``benches/ctle_pulse.sp``. One ctle_ac run takes about 1 s of CPU and one ctle_pulse run 9 to 12 s.

The steps between codes shrink towards code 3 (5, 2.5 and 1.4 dB at typical) because the boost approaches its ceiling, the ratio of the high-frequency gain to the DC gain. That ceiling is set by the output conductance of the input devices (about 1.1 mS at 1 mA) in parallel with the loads. Code 3 peaks 10.1 to 12.8 dB over the corners, short of the 14 dB channel loss, and the DFE tap must take the rest. The tails run at 0.95 to 0.98 mA rather than 1 mA because their drains sit 0.35 to 0.44 V above vss against 0.40 V on the reference.

At typical and 625 MHz the CTLE input presents about 0.34 pF per side at code 0 and 0.63 pF at code 3 because the boost capacitors hold the sources still, so less of the gate-source capacitance is bootstrapped, and the gate-drain capacitance is multiplied by a larger gain. This comes on top of the 200 fF of pad and ESD (from an exploratory AC deck that is not in the repository). Mismatch and offset of the pair were not simulated.

ctle headroom at large input
============================

Design
------

The CTLE tails no longer mirror nbias_ctle. A local reference, an rsil resistor of 18.1 kΩ (0.5 µm × 1340 µm) from vdd into a diode of four tail units, sets 50 µA at typical, and each tail is m = 80 of that unit at 12.5 µA per unit. The tail current therefore follows 1/rsil, as the loads do, and the drop across the 229 Ω rsil loads (1 µm × 32 µm) stays near 0.23 V at every corner. The output common mode lies between 0.92 and 1.02 V instead of 0.72 to 1.04 V. Halving the current density of the tail unit lowers its saturation voltage.

The input devices are 300 µm / 0.25 µm, whose threshold is lower than at 0.2 µm, so the source under the low input stays high enough for its tail at -40 °C. The degeneration is 637 Ω (0.5 µm × 46 µm). With the lower resistance, 0.5 V of input steers more of the current, and the larger gate-source difference of the pair takes up part of the input. The boost capacitors are scaled with the degeneration (0.52 pF fixed, 0.87 pF and 1.74 pF across the sources for boost0 and boost1) to keep the zeros in place. A 0.6 pF cap_cmim decouples the reference node ``track``.

The nbias port is no longer connected inside the cell. It is kept so that the lane and the benches keep their port order.

Fault
-----

A long run of equal bits on the short channel puts up to 0.47 V at the pads. With 0.5 V of differential input the first-cut CTLE had its input device in triode at the slow corner (vds - vdsat = -119 mV) and the opposite tail in triode at both slow corners (-28 mV hot, -23 mV cold), against a rule of at least 30 mV (Enatrim architecture, Blocks and ports).

In a degenerated pair the low output sits above vss by the sum of three voltages: the vds of the input device that conducts more, the voltage across the degeneration (the input less the difference Δvgs of the two gate-source voltages), and the vds of the opposite tail. At 0.5 V of input the low output must therefore lie above the two vdsat values + 60 mV + 0.5 V − Δvgs. The PSP model's vdsat does not fall below about 137 mV at 105 °C even in weak inversion (86 mV at -40 °C, ss, one device), so the low output must stay above roughly 0.83 V − Δvgs. With rsil loads carrying a fixed current the output common mode spreads with the sheet resistance, and a fast-corner common mode of at most 1.05 V holds the slow one at 0.72 V. No choice of gain or device size meets the rule there.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Tried
     - Result
   * - nbias tails kept, lower gain or other pair sizes
     - not simulated beyond the first cut, because the bound above fails at the 0.72 V common mode even at zero gain
   * - tracking tails at the nbias density (m = 40 on a four-unit diode carrying 100 µA), pair at 0.2 µm
     - slow 30 mV, slow-cold tail -5 mV
   * - the same with the pair at 0.3 µm and 0.4 µm
     - slow-cold tail 23 and 35 mV, but the slow input device falls to 10 and -4 mV
   * - a quarter of each tail from nbias, the rest tracking at half density
     - slow 26 mV, slow-cold 19 mV, because the nbias units keep their higher vdsat
   * - present pair and tails with the degeneration left at 841 Ω (60 µm) and loads of 31 µm
     - dc gain -5.9 dB and slow-cold tail 26 mV, because less of the input steers the pair

The attempts were run on edited copies of the netlist through ``benches/ctle_headroom.sp``. The copies are not kept.

Testbench
---------

``make ctle-headroom`` runs ``benches/ctle_headroom.py`` at typical, slow and slow_cold (ss, 1.14 V, -40 °C, wcs). The slow_cold header is built by ``enatrim/spice.py`` from its block corners, which no signoff row uses. The deck drives the pads from a floating source through 50 Ω per side, so that rx_term sets the common mode as the coupling capacitors do, with the kit ESD diodes, 148 fF of pad, the bias block with its 100 µA source and the lane's wires. Each output carries the four slicers of both DFE phases with their clocks held low. The source is swept in 10 mV steps until the pads reach ±0.6 V. For each device the runner prints vds - vdsat at +0.5 V (``pair_p_mv``, ``tail_n_mv`` and so on) and the worst over -0.5 to +0.5 V (``..._worst_mv``). ``headroom_mv`` is the lowest of these and must be at least 30 mV at slow and slow_cold. A positive input drives the p-side input device and the n-side tail towards their limits.

Results
-------

Headroom from ``make ctle-headroom`` (fast from the same runner with ``--corner fast``), schematic:

==========  ===========  ============  ============  ============  ==============  ==============
Corner      Pair before  Tail before   Pair after    Tail after    Output CM (V)   Output at 0.5 V
            (mV)         (mV)          (mV)          (mV)          before, after   (mV) after
==========  ===========  ============  ============  ============  ==============  ==============
typical     14           49            87            104           0.894, 0.975    302
slow        -119         -28           48            76            0.721, 0.925    291
slow_cold   137          -23           216           47            0.894, 0.977    291
fast        138          130           109           136           1.041, 1.020    310
==========  ===========  ============  ============  ============  ==============  ==============

Small-signal response from ``python3 -m enatrim.spice benches/ctle_ac.sp --corner <corner> --rundir <folder>`` and pulse peaks from ``benches/ctle_pulse.sp`` the same way, schematic:

=======  ======  ========  ==========================  ====================  ====================  ===========
Corner   Cut     DC gain   Peaking, codes 0 to 3 (dB)  Bandwidth, codes 0    Pulse peak, codes 0   Supply (mA)
                 (dB)                                  to 3 (GHz)            to 3 (mV)
=======  ======  ========  ==========================  ====================  ====================  ===========
typical  before  -3.51     3.14, 8.07, 10.56, 11.95    8.6, 5.3, 4.6, 4.3    124, 183, 218, 241    1.97
typical  after   -4.22     3.82, 8.30, 10.41, 11.54    9.1, 6.1, 5.4, 5.1    127, 171, 196, 213    2.01
slow     before  -3.20     4.61, 9.62, 11.69, 12.75    6.6, 4.1, 3.6, 3.3    141, 206, 244, 269    1.91
slow     after   -4.48     5.73, 9.70, 11.14, 11.83    5.9, 4.2, 3.7, 3.6    133, 173, 196, 211    1.37
fast     before  -3.92     1.73, 5.80, 8.43, 10.11     12.9, 7.4, 6.3, 5.9   104, 152, 181, 201    2.05
fast     after   -4.02     2.07, 6.00, 8.52, 10.13     15.7, 9.3, 8.1, 7.6   117, 160, 187, 206    3.13
=======  ======  ========  ==========================  ====================  ====================  ===========

The rule cost 0.7 dB of DC gain at typical and 1.3 dB at slow. At 625 MHz and code 3 the gain fell by 1.1 dB at typical and 2.2 dB at slow, and the code-3 pulse peak by 1.1 and 2.1 dB. The loss is largest at slow because the tracking current falls to 0.67 mA a tail there. At fast the tails carry 1.53 mA each, so the CTLE draws 3.1 mA at that corner. The supply figure includes the 50 µA reference.

The long-channel lane at the slow corner with the lane bench's fixed codes (``python3 benches/lane.py --channel long --corner slow``, run with its thread pool held to one worker) gave 0 errors in 127 bits, a slicer-input eye of 259.1 mV against 323.5 mV with the first cut, and 10.68 UI of latency. Its phase scan of the same waveform puts the largest eye (402.9 mV) 150 ps earlier than the fixed sampling delay. The lane was not run at typical or fast, nor on the short channel.

The check is static. A sharp full-swing step at the pads still drives the input device into triode for a moment at the peaking overshoot, at every boost code. This was seen in a scratch transient run and is not covered by a bench. Mismatch was not simulated.

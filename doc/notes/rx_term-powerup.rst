rx_term power-up settling
=========================

Design
------

Each pad is terminated by a 50 Ω rppd leg (w = 8 µm, l = 1.27 µm) to the centre tap ``vcm``, which is decoupled to vss by a 2.4 pF cap_cmim. The tap is held by a divider of three rppd units (w = 1 µm, l = 18 µm, 4.7 kΩ each), one above the tap and two below. Each leg of the divider contains a PMOS that is always on, two 8 µm fingers in the upper leg against one in the lower, so the tap sits at 2/3 vdd while the divider draws 80 µA (96 µW) at typical.

The precharge path is an exact copy of that divider with m = 50 on every device, its two PMOS gates driven by ``preb``. Because the copy carries 50 times the current through 50 times the width, it has the same voltage at every node as the slow divider, and it pulls the tap to the tap's own steady voltage at every corner. Its Thevenin resistance is about 64 Ω, so the input common mode settles through the 100 nF coupling capacitors with a time constant of about (25 + 25 + 64) Ω × 200 nF = 23 µs, the first two terms being the transmitter and the termination legs in parallel. While pre is asserted the path draws 3.4 to 4.9 mA.

The logic holds pre for its reset step, whose default length is ``RESET_WORDS`` in ``rtl/rx_logic.sv``, 32768 word clocks (209.7 µs at 156.25 MHz). The count was doubled from 16384 (see rx_term reset length).

Testbench
---------

``benches/term_powerup.sp`` ramps vdd, the transmitter and pre from 0 V in 1 µs, so the coupling capacitors and the tap start discharged. It holds three copies of the input, with the transmitter common mode at 0 V, 0.6 V and vdd. Each copy has 50 Ω and 100 nF per side on the transmitter side, and each pad carries the kit ESD diodes and a 148 fF bench capacitor. The deck takes ``reset_words`` from its caller and releases pre after ``reset_words`` word clocks counted from the start of the supply ramp. ``make term-powerup`` passes the logic's default, which ``python3 -m enatrim.rtl RESET_WORDS`` prints, and fails when a corner's error is above 1 mV.

The target is the tap of a further rx_term on a steady supply with pre low, which also gives the differential impedance from an AC run with a floating source between its pads. For each copy the error is the larger of the tap error and the pad common-mode error 10 ns before the release, and the step after release is the tap's move 19.5 µs later. ``term_cm_error_mv`` is the largest error of the three copies, which must stay within 1 mV. The supply currents are those of the 0.6 V copy, 1 µs before and 19 µs after the release.

Results
-------

========  =========  ======  ================  ================  ============  ==========  =========
Corner    Tap (V)    Ratio   term_cm_error_mv  Largest step      Precharge     Divider     zdiff_ohm
                                               after release     (mA)          (µA)
                                               (mV)
========  =========  ======  ================  ================  ============  ==========  =========
typical   0.8029     0.6690  0.098             0.035             4.06          79.5        99.9
slow      0.7656     0.6716  0.312             0.055             3.38          66.2        108.3
fast      0.8415     0.6678  0.039             0.025             4.86          97.3        92.1
========  =========  ======  ================  ================  ============  ==========  =========

The table comes from the schematic with ``make term-powerup`` at the default of 32768 word clocks. The worst copy is the 0 V transmitter common mode at every corner, and the 0.6 V copy gives 0.056, 0.236 and 0.020 mV. About 0.2 mV of the slow figure remains however long pre is held (0.214 mV after 65535 word clocks with ``--param reset_words=65535``), so it is an offset between the precharged tap and the released tap's steady value rather than settling. Its cause was not analysed.

The differential impedance is flat within 0.01 Ω from 100 MHz to 1 GHz at every corner, so only the 625 MHz value is listed. Its ±8 % spread is the rppd sheet spread of the untrimmed termination. A run takes about 2 s of CPU.

When pre is released the switch gates couple into the tap, which rises by 93 mV for about 3 ns and is back within 0.1 mV of its target 10 ns later (typical). The disturbance is common mode only.

Only process corners were simulated. Random mismatch between the single slow divider and its m = 50 copy is not covered, and a ratio mismatch of 0.1 % between them would by itself leave about 0.8 mV of step when pre is released, which then decays with the 0.64 ms time constant of the slow divider.

rx_term power-up settling
=========================

Design
------

Each pad is terminated by a 50 Ω rppd leg (w = 8 µm, l = 1.27 µm) to the centre tap ``vcm``, which is decoupled to vss by a 2.4 pF cap_cmim. The tap is held by a divider of three rppd units (w = 1 µm, l = 18 µm, 4.7 kΩ each), one above the tap and two below. Each leg of the divider contains a PMOS that is always on, two 8 µm fingers in the upper leg against one in the lower, so the tap sits at 2/3 vdd while the divider draws 80 µA (96 µW) at typical.

The precharge path is an exact copy of that divider with m = 50 on every device, its two PMOS gates driven by ``preb``. Because the copy carries 50 times the current through 50 times the width, it has the same voltage at every node as the slow divider, and it pulls the tap to the tap's own steady voltage at every corner. Its Thevenin resistance is about 64 Ω, so the input common mode settles with a time constant of about (64 + 50) Ω × 200 nF = 23 µs through the 100 nF coupling capacitors, against 209.7 µs of reset step (16384 word clocks, see Enatrim architecture, Training sequence). While pre is asserted the path draws 3.4 to 4.9 mA.

Testbench
---------

``benches/term_powerup.sp`` ramps vdd, the transmitter common mode (0.6 V) and pre from 0 V in 1 µs, so the coupling capacitors and the tap start discharged. The transmitter side is 50 Ω and 100 nF per side, and each pad carries the kit ESD diodes and a 148 fF bench capacitor. Pre is released at 209.7152 µs. The target is the tap of a second rx_term on a steady supply with pre low, which also gives the differential impedance from an AC run with a floating source between its pads. ``term_cm_error_mv`` is the larger of the tap error and the pad common-mode error at the end of the reset step, and must stay within 1 mV.

Results
-------

========  =========  ======  ================  ===============  ============  ==========  =========
Corner    Tap (V)    Ratio   term_cm_error_mv  Step after       Precharge     Divider     zdiff_ohm
                                               release (mV)     (mA)          (µA)
========  =========  ======  ================  ===============  ============  ==========  =========
typical   0.8029     0.6690  0.056             0.011            4.06          79.9        99.9
slow      0.7656     0.6716  0.236             0.017            3.38          66.4        108.3
fast      0.8415     0.6678  0.020             0.011            4.86          94.0        92.1
========  =========  ======  ================  ===============  ============  ==========  =========

The table comes from the schematic with ``make term-powerup``, which runs ``python3 -m enatrim.spice benches/term_powerup.sp --corner <corner> --rundir build/runs/term_powerup_<corner>`` at the three corners.

The differential impedance is flat within 0.01 Ω from 100 MHz to 1 GHz at every corner, so only the 625 MHz value is listed. Its ±8 % spread is the rppd sheet spread of the untrimmed termination. A further run at the slow corner with the transmitter common mode at 0 V, which leaves 0.77 V to be moved through the coupling capacitors, gave 0.31 mV. That run used a copy of the testbench with the common mode changed, which is not in the repository. Each run takes 1.4 to 1.8 s of CPU.

When pre is released the switch gates couple into the tap, which rises by 93 mV for about 3 ns and is back within 0.1 mV of its target 10 ns later (typical). The disturbance is common mode only.

Only process corners were simulated. Random mismatch between the single slow divider and its m = 50 copy is not covered, and a ratio mismatch of 0.1 % between them would by itself leave about 0.8 mV of step when pre is released, which then decays with the 0.64 ms time constant of the slow divider.

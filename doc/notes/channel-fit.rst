Channel models
==============

Each channel is a pair of identical, uncoupled 50 ohm single-ended lines driven in odd
mode, so its differential insertion loss between 100 ohm terminations equals the S21 of one
side between 50 ohm terminations. One side is a ladder of identical sections. The series arm
of a section holds the DC resistance, the external inductance and three parallel R-L branches
(corners 15 MHz, 200 MHz and 2.5 GHz) whose summed resistance follows
sqrt(Rdc^2 + k^2 f). The shunt arm holds the capacitance and two series R-C branches (corners
250 MHz and 3 GHz) whose conductance follows 2 pi f C tan(delta). Branch values are fitted
by non-negative least squares, and the branch reactance is taken out of the main L and C, so
that the line is 50 ohm at 1 GHz. Both channels use one trace cross-section and differ only
in length, which is fitted to the loss target at 625 MHz with 200 fF of pad and ESD at both
ends.

Trace
-----

A 2.5 mil stripline in FR4 with standard-profile copper foil is assumed. The skin coefficient
includes about 1.9 times for foil roughness at 625 MHz.

===========================  ======================
Parameter                    Value
===========================  ======================
width, thickness             64 um, 17 um
relative permittivity        4.2 (6.84 ps/mm)
L, C at 1 GHz                341.6 nH/m, 136.6 pF/m
DC resistance                15.8 ohm/m
skin coefficient k           7.9 mohm/(m sqrt(Hz))
loss tangent                 0.022
===========================  ======================

Fitted channels
---------------

The section count is the line delay divided by 25 ps, rounded up.

=======  =======  =========  ========  =============  ===============  ===============
Channel  Length   Delay      Sections  Section delay  Loss at 625 MHz  Pulse agreement
=======  =======  =========  ========  =============  ===============  ===============
short    156 mm   1.066 ns   43        24.8 ps        2.994 dB         0.12 %
long     732 mm   5.004 ns   201       24.9 ps        13.994 dB        0.45 %
=======  =======  =========  ========  =============  ===============  ===============

The losses and the plot doc/plots/channel_loss.png come from
``python3 -m enatrim.channel --report`` and ``--plot``. Pulse agreement is the worst
difference, as a share of the pulse peak, between the ngspice transient of the emitted
subcircuit and the inverse FFT of the Python S21 of the same network, for one 800 ps pulse
with 66.7 ps linear edges from 50 ohm per side into 50 ohm per side with 200 fF at the far
end (32 ns window, 2 ps step). It comes from ``python3 -m enatrim.channel --check <run folder>``.
Most of the residue is the pulse tail that the periodic FFT wraps into the window. The pytest
check holds the short channel within 1 % of the peak, against a 3.2 % miss for a skin
coefficient 10 % off.

Subcircuits
-----------

``python3 -m enatrim.channel --out build/channel`` writes channel_short.sp and channel_long.sp.
Each is a plain R, L, C netlist.

=====  ==========================================================================
Port   Description
=====  ==========================================================================
txp    transmitter side, positive. 200 fF pad capacitor to vss, then 100 nF coupling
       capacitor in series to the ladder
txn    transmitter side, negative, as txp
rxp    receiver side, positive. The receiver's 200 fF is not included, because the
       kit's ESD diodes and a bench capacitor make it up
rxn    receiver side, negative, as rxp
vss    return of every shunt element
=====  ==========================================================================

Note that the lowest skin branch raises the series inductance below about 50 MHz, so the line
impedance rises to about 70 ohm at 10 MHz. The dielectric branches are fitted from 150 MHz
up, and below that the conductance falls short of the tan(delta) law where it is too small to
matter.

Simulation cost
---------------

One side of the long channel has 2615 elements, 804 of them inductors. A channel-only ngspice
transient of 150 UI (16 bits of 1100 and 134 bits of PRBS7 from the bench transmitter) with a
2.5 ps maximum step took 98 s of CPU for the long channel (48848 time points) and 14 s for the
short channel, on one thread with the Sparse solver.

A first version used a 3 mil trace with tan(delta) 0.02, four skin and three dielectric
branches. Its long channel was 1.03 m with 288 sections of 17 elements, and the pulse check
alone did not finish within 300 s. The narrower trace, which is still ordinary FR4 practice,
shortened the line to 201 sections, and one branch fewer in each arm cut the elements per
section to 13. A 14 dB FR4 trace cannot be made much shorter than this, because 120 sections
of 25 ps would need about 2.5 times the conductor loss per metre of a narrow rough trace.

Bench transmitter
-----------------

The stimulus comes from enatrim.prbs. PRBS7 uses x^7 + x^6 + 1, that is
x[n] = x[n-6] xor x[n-7], and the seed is the 7-bit LFSR state (bit 0 newest, default 0x7F).
Every step emits the new bit, so seed 0x7F starts 0000001 0000011. Each side swings +-0.5 V
open circuit about a 0.6 V common mode behind its own 50 ohm, with opposite sides
complementary and a 1 driving txp high. Edges are linear, 66.7 ps from 0 to 100 %
(40 ps 20-80 %), and centred on the bit boundaries. The bench transmitter sources rest at
the common mode until the start delay, which is the start of the first bit, to avoid
charging the coupling capacitors to the first bit's level.

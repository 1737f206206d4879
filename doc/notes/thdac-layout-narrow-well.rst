Narrow wells read back as pnp
=============================

The first drawn thdac passed DRC but failed LVS with 5 pnpMPA devices in the layout and 21 PMOS missing, the 20
NOR gate devices and the clock inverter's PMOS. Magic writes nBuLay over every NWell that holds an ntap, and
when the GDS is read back, an nBuLay and NWell region narrower than 2.28 µm is taken as the base of a pnp, which
swallows the PMOS in it. The NWell of the NOR gates was 2.25 µm high, and the clock inverter's PMOS sat in a
1.7 µm wide step below the latch well.

The NOR well is now 2.6 µm high, and the latch well is one 3.51 µm strip that also holds the clock inverter.

rx_lane
=======

The lane is the hand-written SPICE level above the leaves. It contains the two pad ESD
cells, the termination, the bias mirror, the CTLE, the clock buffer, the even and the odd
DFE phase, the clock divider and the deserialiser, and it carries the estimated wire loads
of the nets between them.

Structure
---------

The pads feed rx_esd (one a pad), rx_term and the CTLE inputs directly. The CTLE output
pair (``datap``, ``datan``) goes to both DFE phases. The even phase samples on ``clk_i``
and the odd phase on ``clk_ib``. Each phase's mux is selected by the other phase's latched
decision, so the even phase takes ``q_odd``/``qb_odd`` as ``sel``/``selb`` and the odd
phase takes ``q_even``/``qb_even``. The latched decisions also feed the deserialiser as
``d_even`` and ``d_odd``. The divider runs on ``clk_i`` and makes ``wclk``, on whose rising
edge the deserialiser presents an 8-bit word with ``word0`` as the oldest bit. Both phases
share the calibration clock ``clk_cal``, the late-clock code and the DAC reference
``nbias_dac``.

Wire loads are capacitors to ``vss`` at 0.2 fF/um (metal 2 and 3 at minimum width with
fringe), with lengths taken from a 300 um by 200 um floorplan that has the input at the
left and the deserialiser at the right. Each group is commented in the netlist.

Ports
-----

Ports are listed in subcircuit order. Codes are static CMOS levels, with bit 0 as the LSB.
The four slicers are named ``evenp`` and ``evenm`` (even phase, +h1 and -h1 slicer) and
``oddp`` and ``oddm``.

=============================================  ======  ==========================================================
Port                                           Dir     Function
=============================================  ======  ==========================================================
``padp``, ``padn``                             in      receiver pads, AC coupled off chip
``ckp``, ``ckn``                               in      625 MHz clock pair, rail to rail
``ibias``                                      in      100 uA bias current
``pre``                                        in      precharge of the termination centre tap
``cal``                                        in      all slicers on ``clk_cal`` (offset calibration)
``qsel``                                       in      ``clk_cal`` from ``clk_q`` (low) or ``clk_qb`` (high)
``cph0`` .. ``cph4``                           in      delay code of ``clk_cal``
``late0`` .. ``late3``                         in      delay code of ``clk_late`` in both phases
``boost0``, ``boost1``                         in      CTLE boost code
``th_<slicer>0`` .. ``th_<slicer>4``           in      threshold DAC code of one slicer
``th_<slicer>_sign``                           in      threshold DAC sign (low gives +h1 on ``*p``, -h1 on ``*m``)
``tr_<slicer>0`` .. ``tr_<slicer>5``           in      trim DAC code of one slicer
``tr_<slicer>_sign``                           in      trim DAC sign
``track``                                      in      phase detectors count selected decisions
``clr``                                        in      clears all phase detector flags
``rst``                                        in      holds the divider, ``wclk`` starts after its release
``word0`` .. ``word7``                         out     deserialised word, ``word0`` oldest
``wclk``                                       out     156.25 MHz word clock
``up_<slicer>``, ``dn_<slicer>``               out     fired flags of one slicer's phase detector
``lateup_<slicer>``, ``latedn_<slicer>``       out     late flags of one slicer's phase detector
``vdd``, ``vss``                               supply  1.2 V supply and ground
=============================================  ======  ==========================================================

The code ports come in the order ``evenp``, ``evenm``, ``oddp``, ``oddm``, each as five
threshold bits, threshold sign, six trim bits and trim sign. The flag ports come in the
same slicer order, each as ``up``, ``dn``, ``lateup``, ``latedn``.

Internal nets
-------------

The lane testbench probes these nets by their hierarchical names.

==========================  ====================================================
Net                         Meaning
==========================  ====================================================
``datap``, ``datan``        CTLE output, the slicer input pair of both phases
``clk_i``, ``clk_ib``       data clocks of the even and the odd phase
``clk_cal``                 calibration clock
``q_even``, ``qb_even``     even decision, select of the odd phase
``q_odd``, ``qb_odd``       odd decision, select of the even phase
``x<phase>.clk_s``          slicer clock of a phase
``x<phase>.opp`` .. ``onm`` return-to-zero outputs of a phase's two slicers
==========================  ====================================================

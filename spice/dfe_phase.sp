* enatrim dfe phase

.subckt dfe_phase inp inn clk_data clk_cal cal late0 late1 late2 late3 late4 late5 late6 sel selb
+ thp0 thp1 thp2 thp3 thp4 thsp trp0 trp1 trp2 trp3 trp4 trp5 trsp
+ thm0 thm1 thm2 thm3 thm4 thsm trm0 trm1 trm2 trm3 trm4 trm5 trsm
+ track clr upp dnp lateupp latednp upm dnm lateupm latednm
+ q qb nbias vdd vss

* clocks
xclkmux clk_data clk_cal cal late0 late1 late2 late3 late4 late5 late6 clk_s clk_late vdd vss clkmux

* +h1 slicer, threshold current on thn
xslicerp inp inn clk_s opp onp thnodep thnoden trnodep trnoden vdd vss slicer
xthdacp thp0 thp1 thp2 thp3 thp4 thsp clk_s nbias thnoden thnodep vdd vss thdac
xtrimp trp0 trp1 trp2 trp3 trp4 trp5 trsp clk_s nbias trnodep trnoden vdd vss trimdac
xpdp opp onp clk_late cal track sel clr upp dnp lateupp latednp vdd vss pd

* -h1 slicer, threshold current on thp
xslicerm inp inn clk_s opm onm thnodemp thnodemn trnodemp trnodemn vdd vss slicer
xthdacm thm0 thm1 thm2 thm3 thm4 thsm clk_s nbias thnodemp thnodemn vdd vss thdac
xtrimm trm0 trm1 trm2 trm3 trm4 trm5 trsm clk_s nbias trnodemp trnodemn vdd vss trimdac
xpdm opm onm clk_late cal track selb clr upm dnm lateupm latednm vdd vss pd

* decision
xmux opp onp opm onm sel selb yp yn vdd vss dfemux
xlatch yp yn q qb vdd vss srlatch

* wire loads, 0.2 fF/um, from a 100 um by 80 um phase with the clock buffer at the
* left edge, the two slicers stacked in the middle and the mux and latch at the right

* input pair to both slicers, 40 um each
cwinp inp vss 8f
cwinn inn vss 8f

* slicer clock to both slicers and four dacs, 80 um
cwclks clk_s vss 16f

* late clock to both pds, 40 um
cwclklate clk_late vss 8f

* slicer outputs to the pd beside them and on to the mux, 40 um each
cwopp opp vss 8f
cwonp onp vss 8f
cwopm opm vss 8f
cwonm onm vss 8f

* dac outputs to the slicer integrating nodes, dacs placed against the slicer, 10 um each
cwthp thnodep vss 2f
cwthn thnoden vss 2f
cwtrp trnodep vss 2f
cwtrn trnoden vss 2f
cwthmp thnodemp vss 2f
cwthmn thnodemn vss 2f
cwtrmp trnodemp vss 2f
cwtrmn trnodemn vss 2f

* mux to latch, 10 um each
cwyp yp vss 2f
cwyn yn vss 2f

* select into the mux and both pds, 40 um each
cwsel sel vss 8f
cwselb selb vss 8f

* dac bias to four dacs, 60 um
cwnbias nbias vss 12f

.ends dfe_phase

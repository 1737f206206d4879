* enatrim dfe phase

.subckt dfe_phase inp inn clk_data clk_cal cal late0 late1 late2 late3 late4 late5 late6 sel selb
+ thp0 thp1 thp2 thp3 thp4 thsp trp0 trp1 trp2 trp3 trp4 trp5 trsp
+ thm0 thm1 thm2 thm3 thm4 thsm trm0 trm1 trm2 trm3 trm4 trm5 trsm
+ track clr upp dnp lateupp latednp upm dnm lateupm latednm
+ q qb nbias vdd vss

* clocks
xclkmux clk_data clk_cal cal late0 late1 late2 late3 late4 late5 late6 clk_s clk_late vdd vss clkmux

* slicers, dacs, pds and mux, drawn
xcore inp inn clk_s clk_late cal track sel selb clr
+ thp0 thp1 thp2 thp3 thp4 thsp trp0 trp1 trp2 trp3 trp4 trp5 trsp
+ thm0 thm1 thm2 thm3 thm4 thsm trm0 trm1 trm2 trm3 trm4 trm5 trsm
+ upp dnp lateupp latednp upm dnm lateupm latednm yp yn nbias vdd vss dfe_core

* decision latch
xlatch yp yn q qb vdd vss srlatch

* wire loads outside the drawn core, 0.2 fF/um, with the clock mux and the
* latch placed against the core's clock and output pins

* clock mux to the core, 20 um each
cwclks clk_s vss 4f
cwclklate clk_late vss 4f

* mux to latch, 10 um each
cwyp yp vss 2f
cwyn yn vss 2f

.ends dfe_phase

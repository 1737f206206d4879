* enatrim dfe core, the drawn part of one dfe phase

.subckt dfe_core inp inn clk_s clk_late cal track sel selb clr
+ thp0 thp1 thp2 thp3 thp4 thsp trp0 trp1 trp2 trp3 trp4 trp5 trsp
+ thm0 thm1 thm2 thm3 thm4 thsm trm0 trm1 trm2 trm3 trm4 trm5 trsm
+ upp dnp lateupp latednp upm dnm lateupm latednm yp yn nbias vdd vss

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

.ends dfe_core

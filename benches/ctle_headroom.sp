ctle headroom of the pair and tails over a dc sweep of the differential input
vdd vdd 0 {vdd}
vss vss 0 0

* bias with its 100 uA source and 1 Mohm
ibias vss ibias 100u
rbias ibias vss 1meg
xbias ibias nbias nbias_dac vdd vss bias
cwnctle nbias vss 40f

* the transmitter floats, so that rx_term sets the pad common mode as the coupling capacitors do
vtx txp txn dc 0
rtxp txp padp 50
rtxn txn padn 50
xesdp padp vdd vss rx_esd
xesdn padn vdd vss rx_esd
cpadp padp vss 148f
cpadn padn vss 148f
cwpadp padp vss 15f
cwpadn padn vss 15f
xterm padp padn vcm pre vdd vss rx_term
cwvcm vcm vss 10f

xctle padp padn datap datan boost0 boost1 nbias vdd vss ctle

* static controls through 1 kohm, slicer clocks low
vhigh control_high 0 {vdd}
vlow control_low 0 0
rc_pre control_low pre 1k
rc_boost0 control_low boost0 1k
rc_boost1 control_low boost1 1k
rc_clk_even control_low clk_even 1k
rc_clk_odd control_low clk_odd 1k

* both dfe phases' slicers and their wires, as in the lane
cwdatap datap vss 30f
cwdatan datan vss 30f
cwevenp datap vss 8f
cwevenn datan vss 8f
cwoddp datap vss 8f
cwoddn datan vss 8f
xevenp datap datan clk_even op_evenp on_evenp thp_evenp thn_evenp trp_evenp trn_evenp vdd vss slicer
xevenm datap datan clk_even op_evenm on_evenm thp_evenm thn_evenm trp_evenm trn_evenm vdd vss slicer
xoddp datap datan clk_odd op_oddp on_oddp thp_oddp thn_oddp trp_oddp trn_oddp vdd vss slicer
xoddm datap datan clk_odd op_oddm on_oddm thp_oddm thn_oddm trp_oddm trn_oddm vdd vss slicer

.control
op
let ctle_ocm_v = (v(datap) + v(datan)) / 2
let ctle_icm_v = (v(padp) + v(padn)) / 2
let ctle_source_v = v(xctle.sourcep)
echo "ctle_ocm_v = $&ctle_ocm_v"
echo "ctle_icm_v = $&ctle_icm_v"
echo "ctle_source_v = $&ctle_source_v"

* 1.2 V open circuit each way reaches 0.6 V at the pads
save v(padp) v(padn) v(datap) v(datan)
+ @n.xctle.xm1.nsg13_lv_nmos[vds] @n.xctle.xm1.nsg13_lv_nmos[vdss]
+ @n.xctle.xm2.nsg13_lv_nmos[vds] @n.xctle.xm2.nsg13_lv_nmos[vdss]
+ @n.xctle.xm3.nsg13_lv_nmos[vds] @n.xctle.xm3.nsg13_lv_nmos[vdss]
+ @n.xctle.xm4.nsg13_lv_nmos[vds] @n.xctle.xm4.nsg13_lv_nmos[vdss]
dc vtx -1.2 1.2 0.01
let input = v(padp) - v(padn)
let output = v(datap) - v(datan)
let pair_p = @n.xctle.xm1.nsg13_lv_nmos[vds] - @n.xctle.xm1.nsg13_lv_nmos[vdss]
let pair_n = @n.xctle.xm2.nsg13_lv_nmos[vds] - @n.xctle.xm2.nsg13_lv_nmos[vdss]
let tail_p = @n.xctle.xm3.nsg13_lv_nmos[vds] - @n.xctle.xm3.nsg13_lv_nmos[vdss]
let tail_n = @n.xctle.xm4.nsg13_lv_nmos[vds] - @n.xctle.xm4.nsg13_lv_nmos[vdss]
set wr_singlescale
set wr_vecnames
wrdata ctle_headroom.txt input output pair_p pair_n tail_p tail_n
.endc
.end

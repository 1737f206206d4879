ctle small-signal response per boost code
vdd vdd 0 {vdd}
vss vss 0 0
vddctle vddctle 0 {vdd}
vslicer slicer 0 1

* bias with its 100 uA source and 1 Mohm
ibias vss ibias 100u
rbias ibias vss 1meg
xbias ibias nbias nbias_dac vdd vss bias

* four slicer input devices per output, drains at 1 V
.subckt slicer_gates drain source gate vss
xinput drain gate source vss sg13_lv_nmos w=4u l=0.13u ng=1 m=4
.ends

* code 0
vtxp0 txp0 0 dc 0 ac 0.5
vtxn0 txn0 0 dc 0 ac 0.5 180
rtxp0 txp0 ap0 50
rtxn0 txn0 an0 50
ccouplep0 ap0 inp0 100n
ccouplen0 an0 inn0 100n
xesdp0 inp0 vdd vss rx_esd
xesdn0 inn0 vdd vss rx_esd
cpadp0 inp0 vss 148f
cpadn0 inn0 vss 148f
xterm0 inp0 inn0 vcm0 vss vdd vss rx_term
xctle0 inp0 inn0 outp0 outn0 vss vss nbias vddctle vss ctle
xloadp0 slicer vss outp0 vss slicer_gates
xloadn0 slicer vss outn0 vss slicer_gates
cwirep0 outp0 vss 20f
cwiren0 outn0 vss 20f

* code 1
vtxp1 txp1 0 dc 0 ac 0.5
vtxn1 txn1 0 dc 0 ac 0.5 180
rtxp1 txp1 ap1 50
rtxn1 txn1 an1 50
ccouplep1 ap1 inp1 100n
ccouplen1 an1 inn1 100n
xesdp1 inp1 vdd vss rx_esd
xesdn1 inn1 vdd vss rx_esd
cpadp1 inp1 vss 148f
cpadn1 inn1 vss 148f
xterm1 inp1 inn1 vcm1 vss vdd vss rx_term
xctle1 inp1 inn1 outp1 outn1 vdd vss nbias vdd vss ctle
xloadp1 slicer vss outp1 vss slicer_gates
xloadn1 slicer vss outn1 vss slicer_gates
cwirep1 outp1 vss 20f
cwiren1 outn1 vss 20f

* code 2
vtxp2 txp2 0 dc 0 ac 0.5
vtxn2 txn2 0 dc 0 ac 0.5 180
rtxp2 txp2 ap2 50
rtxn2 txn2 an2 50
ccouplep2 ap2 inp2 100n
ccouplen2 an2 inn2 100n
xesdp2 inp2 vdd vss rx_esd
xesdn2 inn2 vdd vss rx_esd
cpadp2 inp2 vss 148f
cpadn2 inn2 vss 148f
xterm2 inp2 inn2 vcm2 vss vdd vss rx_term
xctle2 inp2 inn2 outp2 outn2 vss vdd nbias vdd vss ctle
xloadp2 slicer vss outp2 vss slicer_gates
xloadn2 slicer vss outn2 vss slicer_gates
cwirep2 outp2 vss 20f
cwiren2 outn2 vss 20f

* code 3
vtxp3 txp3 0 dc 0 ac 0.5
vtxn3 txn3 0 dc 0 ac 0.5 180
rtxp3 txp3 ap3 50
rtxn3 txn3 an3 50
ccouplep3 ap3 inp3 100n
ccouplen3 an3 inn3 100n
xesdp3 inp3 vdd vss rx_esd
xesdn3 inn3 vdd vss rx_esd
cpadp3 inp3 vss 148f
cpadn3 inn3 vss 148f
xterm3 inp3 inn3 vcm3 vss vdd vss rx_term
xctle3 inp3 inn3 outp3 outn3 vdd vdd nbias vdd vss ctle
xloadp3 slicer vss outp3 vss slicer_gates
xloadn3 slicer vss outn3 vss slicer_gates
cwirep3 outp3 vss 20f
cwiren3 outn3 vss 20f

.control
op
let ctle_ocm_v = (v(outp0) + v(outn0)) / 2
let ctle_icm_v = (v(inp0) + v(inn0)) / 2
let ctle_source_v = v(xctle0.sourcep)
let ctle_supply_ma = -i(vddctle) * 1e3
echo "ctle_ocm_v = $&ctle_ocm_v"
echo "ctle_icm_v = $&ctle_icm_v"
echo "ctle_source_v = $&ctle_source_v"
echo "ctle_supply_ma = $&ctle_supply_ma"

ac dec 40 1e6 30e9
let gain0 = db((v(outp0) - v(outn0)) / (v(inp0) - v(inn0)))
meas ac dc0 find gain0 at=1e6
meas ac nyquist0 find gain0 at=625e6
meas ac top0 max gain0
let drop0 = gain0 - top0
meas ac corner0 when drop0=-3 fall=last
let dc_gain_db_code0 = dc0
let peak_db_code0 = nyquist0 - dc0
let bandwidth_ghz_code0 = corner0 / 1e9
echo "dc_gain_db_code0 = $&dc_gain_db_code0"
echo "peak_db_code0 = $&peak_db_code0"
echo "bandwidth_ghz_code0 = $&bandwidth_ghz_code0"

let gain1 = db((v(outp1) - v(outn1)) / (v(inp1) - v(inn1)))
meas ac dc1 find gain1 at=1e6
meas ac nyquist1 find gain1 at=625e6
meas ac top1 max gain1
let drop1 = gain1 - top1
meas ac corner1 when drop1=-3 fall=last
let dc_gain_db_code1 = dc1
let peak_db_code1 = nyquist1 - dc1
let bandwidth_ghz_code1 = corner1 / 1e9
echo "dc_gain_db_code1 = $&dc_gain_db_code1"
echo "peak_db_code1 = $&peak_db_code1"
echo "bandwidth_ghz_code1 = $&bandwidth_ghz_code1"

let gain2 = db((v(outp2) - v(outn2)) / (v(inp2) - v(inn2)))
meas ac dc2 find gain2 at=1e6
meas ac nyquist2 find gain2 at=625e6
meas ac top2 max gain2
let drop2 = gain2 - top2
meas ac corner2 when drop2=-3 fall=last
let dc_gain_db_code2 = dc2
let peak_db_code2 = nyquist2 - dc2
let bandwidth_ghz_code2 = corner2 / 1e9
echo "dc_gain_db_code2 = $&dc_gain_db_code2"
echo "peak_db_code2 = $&peak_db_code2"
echo "bandwidth_ghz_code2 = $&bandwidth_ghz_code2"

let gain3 = db((v(outp3) - v(outn3)) / (v(inp3) - v(inn3)))
meas ac dc3 find gain3 at=1e6
meas ac nyquist3 find gain3 at=625e6
meas ac top3 max gain3
let drop3 = gain3 - top3
meas ac corner3 when drop3=-3 fall=last
let dc_gain_db_code3 = dc3
let peak_db_code3 = nyquist3 - dc3
let bandwidth_ghz_code3 = corner3 / 1e9
echo "dc_gain_db_code3 = $&dc_gain_db_code3"
echo "peak_db_code3 = $&peak_db_code3"
echo "bandwidth_ghz_code3 = $&bandwidth_ghz_code3"
.endc
.end

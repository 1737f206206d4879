ctle pulse response per boost code
.param edge=66.7p top=733.3p amplitude=0.2
vdd vdd 0 {vdd}
vss vss 0 0
vslicer slicer 0 1

* bias with its 100 uA source and 1 Mohm
ibias vss ibias 100u
rbias ibias vss 1meg
xbias ibias nbias nbias_dac vdd vss bias

* four slicer input devices per output, drains at 1 V
.subckt slicer_gates drain source gate vss
xinput drain gate source vss sg13_lv_nmos w=4u l=0.13u ng=1 m=4
.ends

* 800 ps pulse with 40 ps 20-80 % edges, amplitude is open circuit and differential
* code 0
vtxp0 txp0 0 pwl(0 0 1n 0 {1n + edge} {amplitude / 2} {1n + edge + top} {amplitude / 2} {1n + 2 * edge + top} 0)
vtxn0 txn0 0 pwl(0 0 1n 0 {1n + edge} {-amplitude / 2} {1n + edge + top} {-amplitude / 2} {1n + 2 * edge + top} 0)
rtxp0 txp0 ap0 50
rtxn0 txn0 an0 50
ccouplep0 ap0 inp0 100n
ccouplen0 an0 inn0 100n
xesdp0 inp0 vdd vss rx_esd
xesdn0 inn0 vdd vss rx_esd
cpadp0 inp0 vss 148f
cpadn0 inn0 vss 148f
xterm0 inp0 inn0 vcm0 vss vdd vss rx_term
xctle0 inp0 inn0 outp0 outn0 vss vss nbias vdd vss ctle
xloadp0 slicer vss outp0 vss slicer_gates
xloadn0 slicer vss outn0 vss slicer_gates
cwirep0 outp0 vss 20f
cwiren0 outn0 vss 20f

* code 1
vtxp1 txp1 0 pwl(0 0 1n 0 {1n + edge} {amplitude / 2} {1n + edge + top} {amplitude / 2} {1n + 2 * edge + top} 0)
vtxn1 txn1 0 pwl(0 0 1n 0 {1n + edge} {-amplitude / 2} {1n + edge + top} {-amplitude / 2} {1n + 2 * edge + top} 0)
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
vtxp2 txp2 0 pwl(0 0 1n 0 {1n + edge} {amplitude / 2} {1n + edge + top} {amplitude / 2} {1n + 2 * edge + top} 0)
vtxn2 txn2 0 pwl(0 0 1n 0 {1n + edge} {-amplitude / 2} {1n + edge + top} {-amplitude / 2} {1n + 2 * edge + top} 0)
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
vtxp3 txp3 0 pwl(0 0 1n 0 {1n + edge} {amplitude / 2} {1n + edge + top} {amplitude / 2} {1n + 2 * edge + top} 0)
vtxn3 txn3 0 pwl(0 0 1n 0 {1n + edge} {-amplitude / 2} {1n + edge + top} {-amplitude / 2} {1n + 2 * edge + top} 0)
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
tran 1p 12n 0 2p
let pad = v(inp0) - v(inn0)
let pulse0 = v(outp0) - v(outn0)
meas tran base0 find pulse0 at=0.9n
meas tran top0 max pulse0 from=1n to=4n
let pulse_peak_mv_code0 = (top0 - base0) * 1e3
echo "pulse_peak_mv_code0 = $&pulse_peak_mv_code0"

let pulse1 = v(outp1) - v(outn1)
meas tran base1 find pulse1 at=0.9n
meas tran top1 max pulse1 from=1n to=4n
let pulse_peak_mv_code1 = (top1 - base1) * 1e3
echo "pulse_peak_mv_code1 = $&pulse_peak_mv_code1"

let pulse2 = v(outp2) - v(outn2)
meas tran base2 find pulse2 at=0.9n
meas tran top2 max pulse2 from=1n to=4n
let pulse_peak_mv_code2 = (top2 - base2) * 1e3
echo "pulse_peak_mv_code2 = $&pulse_peak_mv_code2"

let pulse3 = v(outp3) - v(outn3)
meas tran base3 find pulse3 at=0.9n
meas tran top3 max pulse3 from=1n to=4n
let pulse_peak_mv_code3 = (top3 - base3) * 1e3
echo "pulse_peak_mv_code3 = $&pulse_peak_mv_code3"

wrdata ctle_pulse.txt pad pulse0 pulse1 pulse2 pulse3
.endc
.end

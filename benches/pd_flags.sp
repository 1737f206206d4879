pd flags: fired and late flags, latched enable, clear, unselected late decision and the enable race
* stimulus edges through kit inverters, 200 ohm source resistance

.subckt drive in out vdd vss
Rs in a 200
XP1 b a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN1 b a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP2 out b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN2 out b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

.subckt flagload in vdd vss
Cw in vss 20f
XP1 out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN1 out in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

vdd vdd 0 {vdd}
vpd vddpd 0 {vdd}
vss vss 0 0

* cycle k starts at 2 ns + k x 1.6 ns with the slicer clock edge, clk_late rises 400 ps
* later and falls with the slicer clock at 800 ps, as the clock mux delivers them
vlate slate 0 pulse(0 {vdd} 2.4n 50p 50p 350p 1.6n)

* decisions 150 ps (early) or 600 ps (late) after the cycle start, reset at 1050 ps
* k1 early op, k2 late on (cal)
* k3 late op inside clr, k4 late op (cal)
* k6 early op, k7 late on (disabled)
* k8 early op, k9 late on (track, sel low)
* k10 early on, k11 late op (track, sel high)
* k13 early op selected, sel falls, k14 late op and k15 late on not selected (Design review, case 16)
* k17 late op with sel low, sel rises in its reset tail at 850 ps (enable race)
* k19 late on with sel high, sel falls 200 ps after the decision
* k22 op 45 ps before clk_late, k24 op 35 ps after it, at the pd pins
vop sop 0 pwl(0 0
+ 3.750n 0 3.800n {vdd} 4.650n {vdd} 4.700n 0
+ 7.400n 0 7.450n {vdd} 7.850n {vdd} 7.900n 0
+ 9.000n 0 9.050n {vdd} 9.450n {vdd} 9.500n 0
+ 11.750n 0 11.800n {vdd} 12.650n {vdd} 12.700n 0
+ 14.950n 0 15.000n {vdd} 15.850n {vdd} 15.900n 0
+ 20.200n 0 20.250n {vdd} 20.650n {vdd} 20.700n 0
+ 22.950n 0 23.000n {vdd} 23.850n {vdd} 23.900n 0
+ 25.000n 0 25.050n {vdd} 25.450n {vdd} 25.500n 0
+ 29.800n 0 29.850n {vdd} 30.350n {vdd} 30.400n 0
+ 37.548n 0 37.598n {vdd} 38.250n {vdd} 38.300n 0
+ 40.827n 0 40.877n {vdd} 41.450n {vdd} 41.500n 0)
von son 0 pwl(0 0
+ 5.800n 0 5.850n {vdd} 6.250n {vdd} 6.300n 0
+ 13.800n 0 13.850n {vdd} 14.250n {vdd} 14.300n 0
+ 17.000n 0 17.050n {vdd} 17.450n {vdd} 17.500n 0
+ 18.150n 0 18.200n {vdd} 19.050n {vdd} 19.100n 0
+ 26.600n 0 26.650n {vdd} 27.050n {vdd} 27.100n 0
+ 33.000n 0 33.050n {vdd} 33.450n {vdd} 33.500n 0)

vclr sclr 0 pwl(0 {vdd} 3.5n {vdd} 3.55n 0
+ 6.7n 0 6.75n {vdd} 8.0n {vdd} 8.05n 0
+ 9.9n 0 9.95n {vdd} 11.1n {vdd} 11.15n 0
+ 21.05n 0 21.1n {vdd} 22.25n {vdd} 22.3n 0
+ 27.45n 0 27.5n {vdd} 28.65n {vdd} 28.7n 0
+ 35.45n 0 35.5n {vdd} 36.65n {vdd} 36.7n 0
+ 38.65n 0 38.7n {vdd} 39.85n {vdd} 39.9n 0)
vcal scal 0 pwl(0 {vdd} 10.3n {vdd} 10.35n 0)
vtrack strack 0 pwl(0 0 14.65n 0 14.7n {vdd})
vsel ssel 0 pwl(0 0 17.6n 0 17.65n {vdd} 24.0n {vdd} 24.05n 0
+ 30.05n 0 30.1n {vdd} 33.2n {vdd} 33.25n 0 36.0n 0 36.05n {vdd})

Xd2 slate clk_late vdd vss drive
Xd3 sop op vdd vss drive
Xd4 son on vdd vss drive
Xd5 sclr clr vdd vss drive
Xd6 scal cal vdd vss drive
Xd7 strack track vdd vss drive
Xd8 ssel sel vdd vss drive

Xdut op on clk_late cal track sel clr up dn lateup latedn vddpd vss pd

* slicer output load: the mux input and its wire
Xmux op on vss vss vdd vss yp yn vdd vss dfemux
Cop op vss 8f
Con on vss 8f
Xlatch yp yn q qb vdd vss srlatch
Cl1 clk_late vss 8f
Cl3 sel vss 8f

Xl1 up vdd vss flagload
Xl2 dn vdd vss flagload
Xl3 lateup vdd vss flagload
Xl4 latedn vdd vss flagload

.control
tran 5p 42n
let supply = mean(v(vdd))
let vhalf = supply / 2
let failures = 0

* expected flags at each read, in the order up dn lateup latedn
let times = vector(10)
let expect = vector(40)
compose times values 6.6n 9.8n 14.6n 17.8n 21.0n 27.4n 32.2n 35.4n 38.6n 41.8n
compose expect values 1 1 0 1  1 0 1 0  0 0 0 0  0 0 0 0  1 1 1 0  1 0 0 0  0 0 0 0  0 1 0 1  1 0 0 0  1 0 1 0
let k = 0
while k < 10
  let t = times[k]
  meas tran fup find v(up) at=$&t
  meas tran fdn find v(dn) at=$&t
  meas tran flu find v(lateup) at=$&t
  meas tran fld find v(latedn) at=$&t
  let got = vector(4)
  let got[0] = fup
  let got[1] = fdn
  let got[2] = flu
  let got[3] = fld
  let j = 0
  while j < 4
    let level = got[j]
    let bit = level gt vhalf
    let want = expect[4 * k + j]
    if bit ne want
      let failures = failures + 1
      echo "pd_flags read $&k flag $&j reads $&bit"
    end
    if abs(level - vhalf) lt 0.4 * supply
      let failures = failures + 1
      echo "pd_flags read $&k flag $&j between levels"
    end
    let got[j] = bit
    let j = j + 1
  end
  let b0 = got[0]
  let b1 = got[1]
  let b2 = got[2]
  let b3 = got[3]
  echo "pd_read$&k = $&b0 $&b1 $&b2 $&b3"
  let k = k + 1
end

* unselected late op with up set must leave xlu high (Design review, case 16)
meas tran xlu_min min v(xdut.xlu) from=25.0n to=25.7n
echo "pd_case16_xlu_min_v = $&xlu_min"

* enable race: how long op stays high after sel has risen
meas tran tsel when v(sel)=vhalf rise=2
meas tran topfall when v(op)=vhalf fall=9
let race_overlap_ps = (topfall - tsel) * 1e12
echo "pd_race_overlap_ps = $&race_overlap_ps"
if race_overlap_ps < 50
  let failures = failures + 1
  echo "pd_flags sel did not move in the reset tail"
end

* late window edges: skew of op after clk_late at the pd pins
meas tran tl22 when v(clk_late)=vhalf rise=23
meas tran to22 when v(op)=vhalf rise=10
meas tran tl24 when v(clk_late)=vhalf rise=25
meas tran to24 when v(op)=vhalf rise=11
let skew_early_ps = (to22 - tl22) * 1e12
let skew_late_ps = (to24 - tl24) * 1e12
echo "pd_skew_early_ps = $&skew_early_ps"
echo "pd_skew_late_ps = $&skew_late_ps"

* set and clear delays on up, k1 and the clr after read 0
meas tran topset when v(op)=vhalf rise=1
meas tran tupset when v(up)=vhalf rise=1 td=3.6n
let set_ps = (tupset - topset) * 1e12
echo "pd_set_ps = $&set_ps"
meas tran tclr when v(clr)=vhalf rise=1 td=6.6n
meas tran tupclr when v(up)=vhalf fall=1 td=6.6n
let clear_ps = (tupclr - tclr) * 1e12
echo "pd_clear_ps = $&clear_ps"

* 17 decisions and 7 clears in 24 cycles
meas tran ipd avg i(vpd) from=3.6n to=42n
let pd_power_uw = -ipd * supply * 1e6
echo "pd_power_uw = $&pd_power_uw"
echo "pd_flags_failures = $&failures"
.endc
.end

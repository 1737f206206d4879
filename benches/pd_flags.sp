pd flags: fired and late flags, enable and clear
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

* clk_late 400 ps after each cycle start, cycle k starts at 2 ns + k x 1.6 ns
vlate slate 0 pulse(0 {vdd} 2.4n 50p 50p 750p 1.6n)

* op pulses: early k=1, late k=3 (cleared), late k=4, late k=6 (off), late k=9 (sel low), early k=10, edge k=12 and k=14
vop sop 0 pwl(0 0
+ 3.75n 0 3.8n {vdd} 4.5n {vdd} 4.55n 0
+ 6.95n 0 7.0n {vdd} 7.7n {vdd} 7.75n 0
+ 9.0n 0 9.05n {vdd} 9.3n {vdd} 9.35n 0
+ 12.2n 0 12.25n {vdd} 12.5n {vdd} 12.55n 0
+ 17.0n 0 17.05n {vdd} 17.3n {vdd} 17.35n 0
+ 18.15n 0 18.2n {vdd} 18.9n {vdd} 18.95n 0
+ 21.56n 0 21.61n {vdd} 22.1n {vdd} 22.15n 0
+ 24.84n 0 24.89n {vdd} 25.3n {vdd} 25.35n 0)

* on pulses: late k=2, early k=7 (off), late k=8
von son 0 pwl(0 0
+ 5.8n 0 5.85n {vdd} 6.1n {vdd} 6.15n 0
+ 13.35n 0 13.4n {vdd} 14.1n {vdd} 14.15n 0
+ 15.4n 0 15.45n {vdd} 15.7n {vdd} 15.75n 0)

vclr sclr 0 pwl(0 {vdd} 3.5n {vdd} 3.55n 0
+ 6.8n 0 6.85n {vdd} 8.2n {vdd} 8.25n 0
+ 10.0n 0 10.05n {vdd} 11.4n {vdd} 11.45n 0
+ 19.6n 0 19.65n {vdd} 21.0n {vdd} 21.05n 0
+ 22.8n 0 22.85n {vdd} 24.2n {vdd} 24.25n 0)
vcal scal 0 pwl(0 {vdd} 10.0n {vdd} 10.05n 0)
vtrack strack 0 pwl(0 0 10.0n 0 10.05n {vdd})
vsel ssel 0 pwl(0 0 14.5n 0 14.55n {vdd} 16.1n {vdd} 16.15n 0 17.7n 0 17.75n {vdd})

Xd1 slate clk_late vdd vss drive
Xd2 sop op vdd vss drive
Xd3 son on vdd vss drive
Xd4 sclr clr vdd vss drive
Xd5 scal cal vdd vss drive
Xd6 strack track vdd vss drive
Xd7 ssel sel vdd vss drive

Xdut op on clk_late cal track sel clr up dn lateup latedn vddpd vss pd

* slicer output load: the mux input and its wire
Xmux op on vss vss vdd vss yp yn vdd vss dfemux
Cop op vss 5f
Con on vss 5f
Xlatch yp yn q qb vdd vss srlatch
Cl1 clk_late vss 10f

Xl1 up vdd vss flagload
Xl2 dn vdd vss flagload
Xl3 lateup vdd vss flagload
Xl4 latedn vdd vss flagload

.control
tran 5p 26.2n
let supply = mean(v(vdd))
let vhalf = supply / 2

* expected flags at each check, in the order up dn lateup latedn
let times = vector(6)
let expect = vector(24)
compose times values 6.6n 9.8n 14.6n 19.4n 22.7n 26.1n
compose expect values 1 1 0 1  1 0 1 0  0 0 0 0  1 1 0 1  1 0 0 0  1 0 1 0
let good = 1
let k = 0
while k < 6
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
      let good = 0
      echo "pd_flags case $&k flag $&j reads $&bit"
    end
    if abs(level - vhalf) lt 0.4 * supply
      let good = 0
      echo "pd_flags case $&k flag $&j between levels"
    end
    let got[j] = bit
    let j = j + 1
  end
  let b0 = got[0]
  let b1 = got[1]
  let b2 = got[2]
  let b3 = got[3]
  echo "pd_case$&k = $&b0 $&b1 $&b2 $&b3"
  let k = k + 1
end

* edge cases: skew of op after clk_late at the pd pins
meas tran tl12 when v(clk_late)=vhalf rise=13
meas tran to12 when v(op)=vhalf rise=7
meas tran tl14 when v(clk_late)=vhalf rise=15
meas tran to14 when v(op)=vhalf rise=8
let skew_early_ps = (to12 - tl12) * 1e12
let skew_late_ps = (to14 - tl14) * 1e12
echo "pd_skew_early_ps = $&skew_early_ps"
echo "pd_skew_late_ps = $&skew_late_ps"

meas tran ipd avg i(vpd) from=3.6n to=26n
let pd_power_uw = -ipd * supply * 1e6
echo "pd_power_uw = $&pd_power_uw"
echo "pd_flags_ok = $&good"
.endc
.end

dfe phase: decision held through the reset half, selection and threshold shift

.subckt drive in out vdd vss
Rs in a 200
XP1 b a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN1 b a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP2 out b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XN2 out b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
.ends

vdd vdd 0 {vdd}
vphase vddphase 0 {vdd}
vss vss 0 0
vone onesrc 0 {vdd}
Rone onesrc one 100
Rzero zero 0 100

* cycle k samples at 3 ns + k x 1.6 ns, inputs move 400 ps before
* k:      0    1    2    3    4    5  |  6    7    8    9   10   11   12   13
* mV:   -100  +20  -20  +20  -20  +20 | +20  +20  -20  -20 -150 +150 -150 +150
* sel:     1    1    0    0    1    1 |  1    0    1    0    0    1    1    0
* q:       0    1    0    1    0    1 |  0    1    0    1    0    1    0    1
* threshold codes are 0 up to cycle 5 and 12 from cycle 6, q is the expected decision
.param cm=0.9
vinp sinp 0 pwl(0 {cm-0.05}
+ 4.15n {cm-0.05} 4.2n {cm+0.01}  5.75n {cm+0.01} 5.8n {cm-0.01}  7.35n {cm-0.01} 7.4n {cm+0.01}
+ 8.95n {cm+0.01} 9.0n {cm-0.01}  10.55n {cm-0.01} 10.6n {cm+0.01}  15.35n {cm+0.01} 15.4n {cm-0.01}
+ 18.55n {cm-0.01} 18.6n {cm-0.075}  20.15n {cm-0.075} 20.2n {cm+0.075}
+ 21.75n {cm+0.075} 21.8n {cm-0.075}  23.35n {cm-0.075} 23.4n {cm+0.075})
vinn sinn 0 pwl(0 {cm+0.05}
+ 4.15n {cm+0.05} 4.2n {cm-0.01}  5.75n {cm-0.01} 5.8n {cm+0.01}  7.35n {cm+0.01} 7.4n {cm-0.01}
+ 8.95n {cm-0.01} 9.0n {cm+0.01}  10.55n {cm+0.01} 10.6n {cm-0.01}  15.35n {cm-0.01} 15.4n {cm+0.01}
+ 18.55n {cm+0.01} 18.6n {cm+0.075}  20.15n {cm+0.075} 20.2n {cm-0.075}
+ 21.75n {cm-0.075} 21.8n {cm+0.075}  23.35n {cm+0.075} 23.4n {cm-0.075})
Rinp sinp inp 350
Rinn sinn inn 350

vclk sclk 0 pulse(0 {vdd} {3n-25p} 50p 50p 750p 1.6n)
Rclk sclk clk_data 50
Rcal clk_cal 0 50
vclkb sclkb 0 pulse({vdd} 0 {3n-25p} 50p 50p 750p 1.6n)

* the other phase's decision moves 450 ps before the sampling edge, earlier than the
* other phase would deliver it, so that it lands while the slicer outputs are still high
vsel ssel 0 pwl(0 {vdd} 5.7n {vdd} 5.75n 0 8.9n 0 8.95n {vdd} 13.7n {vdd} 13.75n 0
+ 15.3n 0 15.35n {vdd} 16.9n {vdd} 16.95n 0 20.1n 0 20.15n {vdd} 23.3n {vdd} 23.35n 0)
vselb sselb 0 pwl(0 0 5.7n 0 5.75n {vdd} 8.9n {vdd} 8.95n 0 13.7n 0 13.75n {vdd}
+ 15.3n {vdd} 15.35n 0 16.9n 0 16.95n {vdd} 20.1n {vdd} 20.15n 0 23.3n 0 23.35n {vdd})
Xd1 ssel sel vdd vss drive
Xd2 sselb selb vdd vss drive

vcode scode 0 pwl(0 0 12.15n 0 12.2n {vdd})
Rcode scode code 200
vclr sclr 0 pwl(0 {vdd} 2.0n {vdd} 2.05n 0)
Rclr sclr clr 200

* dac bias from the bias block's diode
ibias vdd nbias 5u
XMbias nbias nbias vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1

Xdut inp inn clk_data clk_cal zero zero zero zero zero zero zero one sel selb
+ zero zero code code zero zero  zero zero zero zero zero zero zero
+ zero zero code code zero zero  zero zero zero zero zero zero zero
+ one clr upp dnp lateupp latednp upm dnm lateupm latednm
+ q qb nbias vddphase vss dfe_phase

* the other phase's mux select, a deserialiser flop and the wire between phases
Xnext vss vss vss vss q qb nextp nextn vdd vss dfemux
Xflop q clkb dq vdd vss dff
Rclkb sclkb clkb 50
Cq q vss 30f
Cqb qb vss 20f

* pd flags to the logic
Cf1 upp vss 20f
Cf2 dnp vss 20f
Cf3 lateupp vss 20f
Cf4 latednp vss 20f
Cf5 upm vss 20f
Cf6 dnm vss 20f
Cf7 lateupm vss 20f
Cf8 latednm vss 20f

.control
tran 5p 26.4n
let supply = mean(v(vdd))
let vhalf = supply / 2

* each bit: the selected slicer's decision, q through the reset half of clk_s that
* follows, and the slicer outputs at rest from 300 ps into it
let expect = vector(14)
compose expect values 0 1 0 1 0 1 0 1 0 1 0 1 0 1
let selected = vector(14)
compose selected values 1 1 0 0 1 1 1 0 1 0 0 1 1 0
let hold = 1
let pattern = 1
let rz = 1
let k = 0
while k < 14
  let edge = 3.0n + 1.6n * k
  let trise0 = -1
  let tfall = -1
  let trise = -1
  meas tran trise0 when v(xdut.clk_s)=vhalf rise=1 td=$&edge
  meas tran tfall when v(xdut.clk_s)=vhalf fall=1 td=$&edge
  let next = edge + 1.6n
  meas tran trise when v(xdut.clk_s)=vhalf rise=1 td=$&next
  if trise0 < edge or tfall < edge or trise < next
    let hold = 0
    echo "dfe_phase_hold bit $&k clk_s edge missing"
  end

  meas tran firedp max v(xdut.xcore.opp) from=$&trise0 to=$&tfall
  meas tran firedn max v(xdut.xcore.onp) from=$&trise0 to=$&tfall
  if selected[k] < 0.5
    meas tran firedp max v(xdut.xcore.opm) from=$&trise0 to=$&tfall
    meas tran firedn max v(xdut.xcore.onm) from=$&trise0 to=$&tfall
  end
  let decision = firedp gt vhalf
  if (firedp gt vhalf) eq (firedn gt vhalf)
    let hold = 0
    echo "dfe_phase_hold bit $&k selected slicer gave no single decision"
  end
  if decision ne expect[k]
    let pattern = 0
    echo "dfe_phase_hold bit $&k selected slicer decided $&decision"
  end

  let from = tfall + 50p
  let to = trise + 50p
  let qlow = -1
  let qhigh = -1
  meas tran qlow min v(q) from=$&from to=$&to
  meas tran qhigh max v(q) from=$&from to=$&to
  if decision > 0.5
    let held = qlow gt 0.9 * supply
  else
    let held = qhigh lt 0.1 * supply
  end
  if held < 0.5
    let hold = 0
    echo "dfe_phase_hold bit $&k q not held at $&decision"
  end

  let from = tfall + 300p
  let rest = -1
  meas tran rest max v(xdut.xcore.opp) from=$&from to=$&to
  meas tran restn max v(xdut.xcore.onp) from=$&from to=$&to
  meas tran restm max v(xdut.xcore.opm) from=$&from to=$&to
  meas tran restmn max v(xdut.xcore.onm) from=$&from to=$&to
  if rest > 0.1 * supply or restn > 0.1 * supply or restm > 0.1 * supply or restmn > 0.1 * supply
    let rz = 0
    echo "dfe_phase_hold bit $&k slicer output not at rest"
  end
  let k = k + 1
end

* clk_data to q at 20 mV, cycles 1 to 4
let worst = 0
let k = 1
while k < 5
  let edge = 3.0n + 1.6n * k
  let from = edge - 0.2n
  let tclk = -1
  let tq = -1
  meas tran tclk when v(clk_data)=vhalf rise=1 td=$&from
  meas tran tq when v(q)=vhalf cross=1 td=$&from
  let d = tq - tclk
  if d < 0 or d > 1.6n
    let pattern = 0
    echo "dfe_phase_hold bit $&k q edge missing"
  end
  if d > worst
    let worst = d
  end
  let k = k + 1
end
let q_delay_ps = worst * 1e12

meas tran iphase avg i(vphase) from=3n to=25.4n
let phase_power_uw = -iphase * supply * 1e6
let hold_ok = hold
echo "q_delay_ps = $&q_delay_ps"
echo "phase_power_uw = $&phase_power_uw"
echo "hold_ok = $&hold_ok"
echo "pattern_ok = $&pattern"
echo "rest_ok = $&rz"
.endc
.end

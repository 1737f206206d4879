dfemux and srlatch: selection, delay and hold
* slicer outputs and the other phase's decision come through kit inverters from 200 ohm sources

.subckt drive in out vdd vss
Rs in a 200
XP1 b a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN1 b a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP2 out b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN2 out b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

vdd vdd 0 {vdd}
vmx vddmx 0 {vdd}
vss vss 0 0

* an at 0.6 ns clears the latch, cycle k evaluates from 2 ns + k x 1.6 ns for 800 ps
* k:    0     1     2     3     4     5     6
* sel:  1     0     0     1     1     1     0
* a:    p     p     n     n     p     p     n
* b:    n     n     p     p     n     p     n
* q:    1     0     1     0     1     1     0
vap sap 0 pwl(0 0 2.2n 0 2.25n {vdd} 2.9n {vdd} 2.95n 0
+ 3.8n 0 3.85n {vdd} 4.5n {vdd} 4.55n 0
+ 8.6n 0 8.65n {vdd} 9.3n {vdd} 9.35n 0
+ 10.2n 0 10.25n {vdd} 10.9n {vdd} 10.95n 0)
van san 0 pwl(0 0 0.6n 0 0.65n {vdd} 1.2n {vdd} 1.25n 0 5.4n 0 5.45n {vdd} 6.1n {vdd} 6.15n 0
+ 7.0n 0 7.05n {vdd} 7.7n {vdd} 7.75n 0
+ 11.8n 0 11.85n {vdd} 12.5n {vdd} 12.55n 0)
vbp sbp 0 pwl(0 0 5.45n 0 5.5n {vdd} 6.1n {vdd} 6.15n 0
+ 7.05n 0 7.1n {vdd} 7.7n {vdd} 7.75n 0
+ 10.25n 0 10.3n {vdd} 10.9n {vdd} 10.95n 0)
vbn sbn 0 pwl(0 0 2.25n 0 2.3n {vdd} 2.9n {vdd} 2.95n 0
+ 3.85n 0 3.9n {vdd} 4.5n {vdd} 4.55n 0
+ 8.65n 0 8.7n {vdd} 9.3n {vdd} 9.35n 0
+ 11.85n 0 11.9n {vdd} 12.5n {vdd} 12.55n 0)
vsel ssel 0 pwl(0 {vdd} 3.1n {vdd} 3.15n 0 6.3n 0 6.35n {vdd} 11.1n {vdd} 11.15n 0)
vselb sselb 0 pwl(0 0 3.1n 0 3.15n {vdd} 6.3n {vdd} 6.35n 0 11.1n 0 11.15n {vdd})
vclk sclk 0 pulse(0 {vdd} 2.9n 50p 50p 750p 1.6n)

Xd1 sap ap vdd vss drive
Xd2 san an vdd vss drive
Xd3 sbp bp vdd vss drive
Xd4 sbn bn vdd vss drive
Xd5 ssel sel vdd vss drive
Xd6 sselb selb vdd vss drive
Xd7 sclk clk vdd vss drive

* pd inputs and wire on every slicer output
Cap ap vss 4f
Can an vss 4f
Cbp bp vss 4f
Cbn bn vss 4f

Xmux ap an bp bn sel selb yp yn vddmx vss dfemux
Cyp yp vss 3f
Cyn yn vss 3f
Xlatch yp yn q qb vddmx vss srlatch

* q drives the other phase's mux select, a deserialiser flop and 150 um of wire
Xnext vss vss vss vss q qb np nn vdd vss dfemux
Xflop q clk dq vdd vss dff
Cq q vss 30f
Cqb qb vss 20f
Csel sel vss 12f
Cselb selb vss 12f

.control
tran 5p 13.2n
let supply = mean(v(vdd))
let vhalf = supply / 2

* selected input to mux output, mux output to q and qb
* a failed meas keeps the old value, so every time is reset first
let mux_max = 0
let mux_min = 1
let latch_max = 0
let first_max = 0
let first_min = 1

let t0 = 2.0n
let tin = -1
let tout = -1
meas tran tin when v(ap)=vhalf rise=1 td=$&t0
meas tran tout when v(yp)=vhalf rise=1 td=$&t0
let d = tout - tin
if d > mux_max
  let mux_max = d
end
if d < mux_min
  let mux_min = d
end
let tq = -1
let tqb = -1
meas tran tq when v(q)=vhalf rise=1 td=$&t0
meas tran tqb when v(qb)=vhalf fall=1 td=$&t0
let late = tq - tout
let early = tqb - tout
if early > late
  let late = tqb - tout
  let early = tq - tout
end
if late > latch_max
  let latch_max = late
end
if early > first_max
  let first_max = early
end
if early < first_min
  let first_min = early
end

let t0 = 3.6n
let tin = -1
let tout = -1
meas tran tin when v(bn)=vhalf rise=1 td=$&t0
meas tran tout when v(yn)=vhalf rise=1 td=$&t0
let d = tout - tin
if d > mux_max
  let mux_max = d
end
if d < mux_min
  let mux_min = d
end
let tq = -1
let tqb = -1
meas tran tq when v(q)=vhalf fall=1 td=$&t0
meas tran tqb when v(qb)=vhalf rise=1 td=$&t0
let late = tq - tout
let early = tqb - tout
if early > late
  let late = tqb - tout
  let early = tq - tout
end
if late > latch_max
  let latch_max = late
end
if early > first_max
  let first_max = early
end
if early < first_min
  let first_min = early
end

let t0 = 5.2n
let tin = -1
let tout = -1
meas tran tin when v(bp)=vhalf rise=1 td=$&t0
meas tran tout when v(yp)=vhalf rise=1 td=$&t0
let d = tout - tin
if d > mux_max
  let mux_max = d
end
if d < mux_min
  let mux_min = d
end
let tq = -1
let tqb = -1
meas tran tq when v(q)=vhalf rise=1 td=$&t0
meas tran tqb when v(qb)=vhalf fall=1 td=$&t0
let late = tq - tout
let early = tqb - tout
if early > late
  let late = tqb - tout
  let early = tq - tout
end
if late > latch_max
  let latch_max = late
end
if early > first_max
  let first_max = early
end
if early < first_min
  let first_min = early
end

let t0 = 6.8n
let tin = -1
let tout = -1
meas tran tin when v(an)=vhalf rise=1 td=$&t0
meas tran tout when v(yn)=vhalf rise=1 td=$&t0
let d = tout - tin
if d > mux_max
  let mux_max = d
end
if d < mux_min
  let mux_min = d
end
let tq = -1
let tqb = -1
meas tran tq when v(q)=vhalf fall=1 td=$&t0
meas tran tqb when v(qb)=vhalf rise=1 td=$&t0
let late = tq - tout
let early = tqb - tout
if early > late
  let late = tqb - tout
  let early = tq - tout
end
if late > latch_max
  let latch_max = late
end
if early > first_max
  let first_max = early
end
if early < first_min
  let first_min = early
end

let t0 = 8.4n
let tin = -1
let tout = -1
meas tran tin when v(ap)=vhalf rise=1 td=$&t0
meas tran tout when v(yp)=vhalf rise=1 td=$&t0
let d = tout - tin
if d > mux_max
  let mux_max = d
end
if d < mux_min
  let mux_min = d
end
let tq = -1
let tqb = -1
meas tran tq when v(q)=vhalf rise=1 td=$&t0
meas tran tqb when v(qb)=vhalf fall=1 td=$&t0
let late = tq - tout
let early = tqb - tout
if early > late
  let late = tqb - tout
  let early = tq - tout
end
if late > latch_max
  let latch_max = late
end
if early > first_max
  let first_max = early
end
if early < first_min
  let first_min = early
end

let t0 = 10.0n
let tin = -1
let tout = -1
meas tran tin when v(ap)=vhalf rise=1 td=$&t0
meas tran tout when v(yp)=vhalf rise=1 td=$&t0
let d = tout - tin
if d > mux_max
  let mux_max = d
end
if d < mux_min
  let mux_min = d
end

let t0 = 11.6n
let tin = -1
let tout = -1
meas tran tin when v(bn)=vhalf rise=1 td=$&t0
meas tran tout when v(yn)=vhalf rise=1 td=$&t0
let d = tout - tin
if d > mux_max
  let mux_max = d
end
if d < mux_min
  let mux_min = d
end
let tq = -1
let tqb = -1
meas tran tq when v(q)=vhalf fall=1 td=$&t0
meas tran tqb when v(qb)=vhalf rise=1 td=$&t0
let late = tq - tout
let early = tqb - tout
if early > late
  let late = tqb - tout
  let early = tq - tout
end
if late > latch_max
  let latch_max = late
end
if early > first_max
  let first_max = early
end
if early < first_min
  let first_min = early
end

let mux_delay_ps = 1e12 * mux_max
let latch_delay_ps = 1e12 * latch_max
let latch_first_ps = 1e12 * first_max
let good = 1
if mux_min < 0 or first_min < 0 or mux_delay_ps > 1000 or latch_delay_ps > 1000
  let good = 0
  echo "dfemux_select a delay is missing"
end

* q before each evaluation and through each reset half
let expect = vector(7)
compose expect values 1 0 1 0 1 1 0
let k = 0
while k < 7
  let start = 2.0n + 1.6n * k
  let from = start + 0.82n
  let to = start + 1.58n
  meas tran qlow min v(q) from=$&from to=$&to
  meas tran qhigh max v(q) from=$&from to=$&to
  meas tran qblow min v(qb) from=$&from to=$&to
  meas tran qbhigh max v(qb) from=$&from to=$&to
  let want = expect[k]
  if want > 0.5
    let held = (qlow gt 0.9 * supply) and (qbhigh lt 0.1 * supply)
  else
    let held = (qhigh lt 0.1 * supply) and (qblow gt 0.9 * supply)
  end
  if held < 0.5
    let good = 0
    echo "dfemux_select cycle $&k q not held at $&want"
  end
  let k = k + 1
end

meas tran imx avg i(vmx) from=2.0n to=13.2n
let mux_latch_power_uw = -imx * supply * 1e6
echo "mux_delay_ps = $&mux_delay_ps"
echo "latch_delay_ps = $&latch_delay_ps"
echo "latch_first_ps = $&latch_first_ps"
echo "mux_latch_power_uw = $&mux_latch_power_uw"
echo "select_hold_ok = $&good"
.endc
.end

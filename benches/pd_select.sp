pd select timing: two dfe phases, each selected by the other's decision, 20 mV and 200 mV bits
* even phase on clk_i, odd phase on clk_ib, sel and selb of one phase are q and qb of the other

.subckt drive in out vdd vss
Rs in a 200
XP1 b a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN1 b a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP2 out b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XN2 out b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
.ends

vdd vdd 0 {vdd}
vss vss 0 0
vone onesrc 0 {vdd}
Rone onesrc one 100
Rzero zero 0 100

* 1100 with the even bits at +-20 mV and the odd bits at +-200 mV, so that a slow select from
* the even phase meets the fastest decisions of the odd phase; each bit is set 400 ps before
* its slicer clock edge (a clock mux delay of 320 ps from clk_data to clk_s, slow corner)
.param cm=0.9
vinp sinp 0 pwl(0 {cm-0.01}
+ 2.92n {cm-0.01} 2.96n {cm+0.01}  3.72n {cm+0.01} 3.76n {cm+0.1}  4.52n {cm+0.1} 4.56n {cm-0.01}  5.32n {cm-0.01} 5.36n {cm-0.1}
+ 6.12n {cm-0.1} 6.16n {cm+0.01}  6.92n {cm+0.01} 6.96n {cm+0.1}  7.72n {cm+0.1} 7.76n {cm-0.01}  8.52n {cm-0.01} 8.56n {cm-0.1}
+ 9.32n {cm-0.1} 9.36n {cm+0.01}  10.12n {cm+0.01} 10.16n {cm+0.1}  10.92n {cm+0.1} 10.96n {cm-0.01}  11.72n {cm-0.01} 11.76n {cm-0.1}
+ 12.52n {cm-0.1} 12.56n {cm+0.01}  13.32n {cm+0.01} 13.36n {cm+0.1}  14.12n {cm+0.1} 14.16n {cm-0.01}  14.92n {cm-0.01} 14.96n {cm-0.1}
+ 15.72n {cm-0.1} 15.76n {cm+0.01}  16.52n {cm+0.01} 16.56n {cm+0.1}  17.32n {cm+0.1} 17.36n {cm-0.01}  18.12n {cm-0.01} 18.16n {cm-0.1}
+ 18.92n {cm-0.1} 18.96n {cm+0.01}  19.72n {cm+0.01} 19.76n {cm+0.1}  20.52n {cm+0.1} 20.56n {cm-0.01}  21.32n {cm-0.01} 21.36n {cm-0.1}
+ 22.12n {cm-0.1} 22.16n {cm+0.01}  22.92n {cm+0.01} 22.96n {cm+0.1}  23.72n {cm+0.1} 23.76n {cm-0.01}  24.52n {cm-0.01} 24.56n {cm-0.1})
vinn sinn 0 pwl(0 {cm+0.01}
+ 2.92n {cm+0.01} 2.96n {cm-0.01}  3.72n {cm-0.01} 3.76n {cm-0.1}  4.52n {cm-0.1} 4.56n {cm+0.01}  5.32n {cm+0.01} 5.36n {cm+0.1}
+ 6.12n {cm+0.1} 6.16n {cm-0.01}  6.92n {cm-0.01} 6.96n {cm-0.1}  7.72n {cm-0.1} 7.76n {cm+0.01}  8.52n {cm+0.01} 8.56n {cm+0.1}
+ 9.32n {cm+0.1} 9.36n {cm-0.01}  10.12n {cm-0.01} 10.16n {cm-0.1}  10.92n {cm-0.1} 10.96n {cm+0.01}  11.72n {cm+0.01} 11.76n {cm+0.1}
+ 12.52n {cm+0.1} 12.56n {cm-0.01}  13.32n {cm-0.01} 13.36n {cm-0.1}  14.12n {cm-0.1} 14.16n {cm+0.01}  14.92n {cm+0.01} 14.96n {cm+0.1}
+ 15.72n {cm+0.1} 15.76n {cm-0.01}  16.52n {cm-0.01} 16.56n {cm-0.1}  17.32n {cm-0.1} 17.36n {cm+0.01}  18.12n {cm+0.01} 18.16n {cm+0.1}
+ 18.92n {cm+0.1} 18.96n {cm-0.01}  19.72n {cm-0.01} 19.76n {cm-0.1}  20.52n {cm-0.1} 20.56n {cm+0.01}  21.32n {cm+0.01} 21.36n {cm+0.1}
+ 22.12n {cm+0.1} 22.16n {cm-0.01}  22.92n {cm-0.01} 22.96n {cm-0.1}  23.72n {cm-0.1} 23.76n {cm+0.01}  24.52n {cm+0.01} 24.56n {cm+0.1})
Rinp sinp inp 350
Rinn sinn inn 350

vclk sclk 0 pulse(0 {vdd} {3n-25p} 50p 50p 750p 1.6n)
vclkb sclkb 0 pulse({vdd} 0 {3n-25p} 50p 50p 750p 1.6n)
Rclk sclk clk_i 50
Rclkb sclkb clk_ib 50
Rcal clk_cal 0 50

* flags cleared once the loop of the two phases has settled
vclr sclr 0 pwl(0 {vdd} 9.3n {vdd} 9.35n 0)
Xd1 sclr clr vdd vss drive

* dac bias from the bias block's diode, one a phase
ibiase vdd nbiase 5u
XMbiase nbiase nbiase vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
ibiaso vdd nbiaso 5u
XMbiaso nbiaso nbiaso vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1

Xeven inp inn clk_i clk_cal zero zero zero zero zero zero zero zero qo qob
+ zero zero zero zero zero zero  zero zero zero zero zero zero zero
+ zero zero zero zero zero zero  zero zero zero zero zero zero zero
+ one clr upep dnep lateupep latednep upem dnem lateupem latednem
+ qe qeb nbiase vdd vss dfe_phase
Xodd inp inn clk_ib clk_cal zero zero zero zero zero zero zero zero qe qeb
+ zero zero zero zero zero zero  zero zero zero zero zero zero zero
+ zero zero zero zero zero zero  zero zero zero zero zero zero zero
+ one clr upop dnop lateupop latednop upom dnom lateupom latednom
+ qo qob nbiaso vdd vss dfe_phase

* deserialiser flops and the wire between phases
Xflope qe clk_ib dqe vdd vss dff
Xflopo qo clk_i dqo vdd vss dff
Cqe qe vss 30f
Cqeb qeb vss 20f
Cqo qo vss 30f
Cqob qob vss 20f

* pd flags to the logic
Cf1 upep vss 20f
Cf2 dnep vss 20f
Cf3 lateupep vss 20f
Cf4 latednep vss 20f
Cf5 upem vss 20f
Cf6 dnem vss 20f
Cf7 lateupem vss 20f
Cf8 latednem vss 20f
Cf9 upop vss 20f
Cf10 dnop vss 20f
Cf11 lateupop vss 20f
Cf12 latednop vss 20f
Cf13 upom vss 20f
Cf14 dnom vss 20f
Cf15 lateupom vss 20f
Cf16 latednom vss 20f

.control
tran 5p 23.4n
let supply = mean(v(vdd))
let vhalf = supply / 2
let failures = 0

* the bit before every even bit is its complement and the bit before every odd bit
* equals it, so each pd must see one decision value only
let names = vector(8)
let flags = vector(8)
meas tran f0 find v(upep) at=23.3n
meas tran f1 find v(dnep) at=23.3n
meas tran f2 find v(upem) at=23.3n
meas tran f3 find v(dnem) at=23.3n
meas tran f4 find v(upop) at=23.3n
meas tran f5 find v(dnop) at=23.3n
meas tran f6 find v(upom) at=23.3n
meas tran f7 find v(dnom) at=23.3n
let got = vector(8)
let got[0] = f0
let got[1] = f1
let got[2] = f2
let got[3] = f3
let got[4] = f4
let got[5] = f5
let got[6] = f6
let got[7] = f7
let expect = vector(8)
compose expect values 0 1 1 0 1 0 0 1
let j = 0
while j < 8
  let level = got[j]
  let bit = level gt vhalf
  if bit ne expect[j]
    let failures = failures + 1
    echo "pd_select flag $&j reads $&bit"
  end
  if abs(level - vhalf) lt 0.4 * supply
    let failures = failures + 1
    echo "pd_select flag $&j between levels"
  end
  let j = j + 1
end
meas tran l0 find v(lateupep) at=23.3n
meas tran l1 find v(latednem) at=23.3n
meas tran l2 find v(latednop) at=23.3n
meas tran l3 find v(lateupom) at=23.3n
if l0 gt vhalf or l1 gt vhalf or l2 gt vhalf or l3 gt vhalf
  let failures = failures + 1
  echo "pd_select late flag of the wrong value"
end

* select margin: each pd's enable latch closes at its own slicer's decision, which must come
* after the last crossing of the other phase's q
let worst = 1
let clockworst = 1
let qworst = 0
let k = 0
while k < 8
  let start = 9.4n + 1.6n * k
  let phase = 0
  while phase < 2
    let tclk = -1
    let tsel = -1
    let tdata = -1
    let tgatep = -1
    let tgatem = -1
    if phase = 0
      meas tran tclk when v(xodd.clk_s)=vhalf rise=1 td=$&start
      let from = tclk - 1.2n
      meas tran tsel when v(qe)=vhalf cross=1 td=$&from
      meas tran tdata when v(clk_i)=vhalf rise=1 td=$&from
      meas tran tgatep when v(xodd.xcore.xpdp.gate)=vhalf fall=1 td=$&tclk
      meas tran tgatem when v(xodd.xcore.xpdm.gate)=vhalf fall=1 td=$&tclk
    else
      meas tran tclk when v(xeven.clk_s)=vhalf rise=1 td=$&start
      let from = tclk - 1.2n
      meas tran tsel when v(qo)=vhalf cross=1 td=$&from
      meas tran tdata when v(clk_ib)=vhalf rise=1 td=$&from
      meas tran tgatep when v(xeven.xcore.xpdp.gate)=vhalf fall=1 td=$&tclk
      meas tran tgatem when v(xeven.xcore.xpdm.gate)=vhalf fall=1 td=$&tclk
    end
    if tclk < start or tsel < from or tdata < from or tgatep < tclk or tgatem < tclk
      let failures = failures + 1
      echo "pd_select phase $&phase edge $&k missing"
    end
    let margin = tgatep - tsel
    if tgatem - tsel < margin
      let margin = tgatem - tsel
    end
    if margin < worst
      let worst = margin
    end
    if tclk - tsel < clockworst
      let clockworst = tclk - tsel
    end
    if tsel - tdata > qworst
      let qworst = tsel - tdata
    end
    let phase = phase + 1
  end
  let k = k + 1
end
let select_margin_ps = worst * 1e12
let clock_margin_ps = clockworst * 1e12
let q_delay_ps = qworst * 1e12
echo "pd_select_margin_ps = $&select_margin_ps"
echo "pd_select_clock_margin_ps = $&clock_margin_ps"
echo "pd_select_q_delay_ps = $&q_delay_ps"
if worst < 0
  let failures = failures + 1
  echo "pd_select select after the decision"
end

meas tran tdata when v(clk_i)=vhalf rise=1 td=9.4n
meas tran tmux when v(xeven.clk_s)=vhalf rise=1 td=$&tdata
let clock_mux_ps = (tmux - tdata) * 1e12
echo "pd_select_clk_s_delay_ps = $&clock_mux_ps"
echo "pd_select_failures = $&failures"
.endc
.end

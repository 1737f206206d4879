clear pulse: a pulse of about 1 ns from each rising pd_clr, clearing four pds, and the read window it leaves
* pd_clr as the logic drives it, high for the first half of each 6.4 ns word clock; word k starts at
* 2 ns + k x 6.4 ns. Three pds take one decision a word, cal held high:
* pd 1 an op 4.0 ns into the word, which the next pulse must clear
* pd 2 an on 2.0 ns into the word and pd 3 an op 5.6 ns into it, the ends of a 3.6 ns read window
* pd 4 no decision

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
vss vss 0 0

vreq sreq 0 pulse(0 {vdd} 2n 50p 50p 3.15n 6.4n)
vlate slate 0 pulse(0 {vdd} 0.4n 50p 50p 350p 1.6n)
vcal scal 0 {vdd}
vz z 0 0
vop1 sop1 0 pulse(0 {vdd} 6.0n 50p 50p 400p 6.4n)
von2 son2 0 pulse(0 {vdd} 4.0n 50p 50p 400p 6.4n)
vop3 sop3 0 pulse(0 {vdd} 7.6n 50p 50p 400p 6.4n)

Xd1 sreq req vdd vss drive
Xd2 slate clk_late vdd vss drive
Xd3 scal cal vdd vss drive
Xd4 sop1 op1 vdd vss drive
Xd5 son2 on2 vdd vss drive
Xd6 sop3 op3 vdd vss drive

Xdut req clr vdd vss clrpulse

* both phases' clr: the lane's wire, each core's run and risers (about 20 fF each) and four pds
Cwire clr vss 60f
Xpd1 op1 z clk_late cal z z clr up1 dn1 lu1 ld1 vdd vss pd
Xpd2 z on2 clk_late cal z z clr up2 dn2 lu2 ld2 vdd vss pd
Xpd3 op3 z clk_late cal z z clr up3 dn3 lu3 ld3 vdd vss pd
Xpd4 z z clk_late cal z z clr up4 dn4 lu4 ld4 vdd vss pd
Cop1 op1 vss 30f
Con2 on2 vss 30f
Cop3 op3 vss 30f
Cl clk_late vss 30f

Xl1 up1 vdd vss flagload
Xl2 dn2 vdd vss flagload
Xl3 up3 vdd vss flagload
Xl4 up4 vdd vss flagload
Xl5 dn4 vdd vss flagload

.control
tran 5p 28n
let supply = mean(v(vdd))
let vhalf = supply / 2
let failures = 0
let widest = 0
let narrowest = 1

* pulse width at half supply, one pulse a rising pd_clr
let k = 0
while k < 4
  let n = k + 1
  meas tran rise when v(clr)=vhalf rise=$&n
  meas tran fall when v(clr)=vhalf fall=$&n
  let width = fall - rise
  if width gt widest
    let widest = width
  end
  if width lt narrowest
    let narrowest = width
  end
  let start = 2n + k * 6.4n
  let quiet = start + 3.3n
  let quiet_end = start + 6.3n
  meas tran stray max v(clr) from=$&quiet to=$&quiet_end
  if stray gt 0.1 * supply
    let failures = failures + 1
    echo "clrpulse word $&k clr rose after pd_clr fell"
  end
  let k = k + 1
end

* reads at half supply, as the synchroniser takes them, just before each pulse and pd 1 just after it
let k = 1
while k < 4
  let read = 2n + k * 6.4n - 0.1n
  let after = 2n + k * 6.4n + 1.95n
  meas tran f1 find v(up1) at=$&read
  meas tran f2 find v(dn2) at=$&read
  meas tran f3 find v(up3) at=$&read
  meas tran f4 find v(up4) at=$&read
  meas tran f5 find v(dn4) at=$&read
  meas tran g1 find v(up1) at=$&after
  if f1 lt vhalf
    let failures = failures + 1
    echo "clrpulse read $&k pd 1 lost its op"
  end
  if f2 lt vhalf
    let failures = failures + 1
    echo "clrpulse read $&k pd 2 lost the on 2.0 ns into the word"
  end
  if f3 lt vhalf
    let failures = failures + 1
    echo "clrpulse read $&k pd 3 lost the op 5.6 ns into the word"
  end
  if (f4 gt vhalf) | (f5 gt vhalf)
    let failures = failures + 1
    echo "clrpulse read $&k pd 4 has a flag without a decision"
  end
  if g1 gt vhalf
    let failures = failures + 1
    echo "clrpulse read $&k pd 1 not cleared by the pulse"
  end
  let k = k + 1
end

let widest_ps = widest * 1e12
let narrowest_ps = narrowest * 1e12
echo "clrpulse_width_min_ps = $&narrowest_ps"
echo "clrpulse_width_max_ps = $&widest_ps"
echo "clrpulse_failures = $&failures"
.endc
.end

Enatrim slicer input-referred threshold against threshold and trim codes
.param vcm = {vdd < 1.17 ? 0.70 : (vdd > 1.23 ? 1.05 : 0.90)}
.param vdiff = 0
.param th0 = 0 th1 = 0 th2 = 0 th3 = 0 th4 = 0 thsign = 0
.param tr0 = 0 tr1 = 0 tr2 = 0 tr3 = 0 tr4 = 0 tr5 = 0 trsign = 0

vdd vdd 0 {vdd}

* ctle-like source, 350 ohm a side
vinp srcp 0 {vcm + vdiff/2}
vinn srcn 0 {vcm - vdiff/2}
rinp srcp inp 350
rinn srcn inn 350

vclk clksrc 0 pulse(0 {vdd} 0.775n 50p 50p 750p 1.6n)
rclk clksrc clk 200

* dac reference
ibias vdd nbias 5u
xdiode nbias nbias 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

vth0 thc0 0 {vdd*th0}
vth1 thc1 0 {vdd*th1}
vth2 thc2 0 {vdd*th2}
vth3 thc3 0 {vdd*th3}
vth4 thc4 0 {vdd*th4}
vths thsg 0 {vdd*thsign}
vtr0 trc0 0 {vdd*tr0}
vtr1 trc1 0 {vdd*tr1}
vtr2 trc2 0 {vdd*tr2}
vtr3 trc3 0 {vdd*tr3}
vtr4 trc4 0 {vdd*tr4}
vtr5 trc5 0 {vdd*tr5}
vtrs trsg 0 {vdd*trsign}

* +h1 slicer: threshold dac outp on thn
xslicer inp inn clk op on thp thn trp trn vdd 0 slicer
xthdac thc0 thc1 thc2 thc3 thc4 thsg clk nbias thn thp vdd 0 thdac
xtrimdac trc0 trc1 trc2 trc3 trc4 trc5 trsg clk nbias trp trn vdd 0 trimdac

* dfemux input, pd clock input and wire on each output
.subckt rzload in vdd vss
xmuxn muxn in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmuxp muxp in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpdn pdck in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpdp pdck in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
cwire in vss 5f
.ends
xloadp op vdd 0 rzload
xloadn on vdd 0 rzload

.control
save v(op) v(on) v(srcp) v(srcn)

* cases: threshold code and sign, trim code and sign
compose thcode values 0 0 16 31 16 31 0 0 0 0 0 0
compose thsgn values 0 1 0 0 1 1 0 0 0 0 0 0
compose trcode values 0 0 0 0 0 0 0 1 1 63 63 0
compose trsgn values 0 0 0 0 0 0 0 0 1 0 1 1
let cases = length(thcode)
let threshold = vector(cases)
let undecided = 0
let both = 0
let rest = 0
let value = 0
let low = 0
let high = 0
let step = 0
let middle = 0

let n = 0
while n lt cases
  let rest = thcode[n]
  foreach bit 0 1 2 3 4
    let value = rest - 2*floor(rest/2)
    alterparam th$bit = $&value
    let rest = floor(rest/2)
  end
  let value = thsgn[n]
  alterparam thsign = $&value
  let rest = trcode[n]
  foreach bit 0 1 2 3 4 5
    let value = rest - 2*floor(rest/2)
    alterparam tr$bit = $&value
    let rest = floor(rest/2)
  end
  let value = trsgn[n]
  alterparam trsign = $&value

* bisection on the differential input, decision of the second cycle
  let low = -0.25
  let high = 0.25
  let step = 0
  while step lt 12
    let middle = (low + high)/2
    alterparam vdiff = $&middle
    reset
    tran 10p 3.2n
    meas tran opmax max v(op) from=2.4n to=3.2n
    meas tran onmax max v(on) from=2.4n to=3.2n
    if opmax gt 0.6 & onmax gt 0.6
      let both = both + 1
    end
    if opmax lt 0.6 & onmax lt 0.6
      let undecided = undecided + 1
    end
    if opmax gt onmax
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let threshold[n] = 500*(low + high)
  let n = n + 1
end

let input_cm_mv = 500*(v(srcp)[0] + v(srcn)[0])
let offset = threshold[0]
let th_p16 = threshold[2] - offset
let th_p31 = threshold[3] - offset
let th_m16 = threshold[4] - offset
let th_m31 = threshold[5] - offset
let trim_p1 = threshold[7] - offset
let trim_m1 = threshold[8] - offset
let trim_p63 = threshold[9] - offset
let trim_m63 = threshold[10] - offset
let th_zero_sign_mv = threshold[1] - offset
let trim_zero_sign_mv = threshold[11] - offset
let th_lsb_mv = (th_p31 - th_m31)/62
let th_range_mv = (abs(th_p31) + abs(th_m31))/2 - abs(abs(th_p31) - abs(th_m31))/2
let trim_lsb_mv = (trim_m63 - trim_p63)/126
let trim_step1_mv = (abs(trim_p1) + abs(trim_m1))/2 + abs(abs(trim_p1) - abs(trim_m1))/2
let trim_range_mv = (abs(trim_p63) + abs(trim_m63))/2 - abs(abs(trim_p63) - abs(trim_m63))/2
let th_mid_error_lsb = (th_p16 - 16*th_lsb_mv)/th_lsb_mv
print input_cm_mv
print offset th_p16 th_p31 th_m16 th_m31 trim_p1 trim_m1 trim_p63 trim_m63
print th_zero_sign_mv trim_zero_sign_mv th_mid_error_lsb
print th_lsb_mv th_range_mv trim_lsb_mv trim_step1_mv trim_range_mv
print both undecided
.endc
.end

Enatrim slicer decision time against overdrive
.param vcm = {vdd < 1.17 ? 0.70 : (vdd > 1.23 ? 1.05 : 0.90)}
.param vdiff = 0
.param thmid = 0 trmid = 0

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

* codes at zero, or mid-scale (threshold 16, trim 32) for the power figure
vthmid thc4 0 {vdd*thmid}
vtrmid trc5 0 {vdd*trmid}

xslicer inp inn clk op on thp thn trp trn vdd 0 slicer
xthdac 0 0 0 0 thc4 0 clk nbias thn thp vdd 0 thdac
xtrimdac 0 0 0 0 0 trc5 0 clk nbias trp trn vdd 0 trimdac

* gates of the pd and the dfemux on each output, and 30 fF of drawn wire
.subckt rzload in vdd vss
xmuxn muxn in vss vss sg13_lv_nmos w=1.55u l=0.13u ng=1 m=1
xmuxp muxp in vdd vdd sg13_lv_pmos w=1.05u l=0.13u ng=1 m=1
xpdn pdck in vss vss sg13_lv_nmos w=2.55u l=0.13u ng=1 m=1
xpdp pdck in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
cwire in vss 30f
.ends
xloadp op vdd 0 rzload
xloadn on vdd 0 rzload

.control
save v(op) v(on) v(clk) v(inp) v(inn) v(srcp) v(srcn) i(vdd) i(vclk)

* results live in the constant plot, so every one is made before the first run
let low = -0.1
let high = 0.1
let step = 0
let middle = 0
let threshold = 0
let offset_mv = 0
compose overdrive values 1e-3 5e-3 20e-3 50e-3 100e-3 250e-3
let cases = length(overdrive)
let decision = vector(cases)
let unresolved = 0
let kickback_mv = 0
let n = 0
let worst = 0
let value = 0
let half = 0
let window = 0
let clkrise = 0
let fired = 0
let wrong = 0
let delay = 0
let kick = 0
let power_zero_uw = 0
let power_mid_uw = 0
let clock_input_ff = 0
let input_cm_mv = 0
let resolve_1mv_ps = 0
let resolve_5mv_ps = 0
let resolve_20mv_ps = 0
let resolve_50mv_ps = 0
let resolve_100mv_ps = 0
let resolve_250mv_ps = 0

* threshold by bisection, decision of the second cycle
while step lt 13
  let middle = (low + high)/2
  alterparam vdiff = $&middle
  reset
  tran 10p 3.2n
  meas tran opmax max v(op) from=2.4n to=3.2n
  meas tran onmax max v(on) from=2.4n to=3.2n
  if opmax gt onmax
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let threshold = (low + high)/2
let offset_mv = 1000*threshold

* crossings at half supply taken from the samples, so that a decision
* that never comes shows as about 1 s instead of an old value
while n lt cases
  let worst = 0
  foreach polarity 1 -1
    let value = threshold + $polarity*overdrive[n]
    alterparam vdiff = $&value
    reset
    tran 2p 3.2n
    let half = vecmax(v(clk))/2
    let window = (time gt 2.3e-9) * (time lt 3.2e-9)
    let clkrise = vecmin(time + 1 - (v(clk) gt half)*window)
    if $polarity gt 0
      let fired = vecmin(time + 1 - (v(op) gt half)*window)
      let wrong = vecmax(v(on)*window)
    else
      let fired = vecmin(time + 1 - (v(on) gt half)*window)
      let wrong = vecmax(v(op)*window)
    end
    let delay = fired - clkrise
    if delay gt 0.8e-9 | wrong gt half
      let unresolved = unresolved + 1
    end
    if delay gt worst
      let worst = delay
    end
    if n = 2
      let kick = 1000*vecmax(abs(v(inp) - v(inn) - v(srcp) + v(srcn))*window)
      if kick gt kickback_mv
        let kickback_mv = kick
      end
    end
  end
  let decision[n] = 1e12*worst
  let n = n + 1
end
let resolve_1mv_ps = decision[0]
let resolve_5mv_ps = decision[1]
let resolve_20mv_ps = decision[2]
let resolve_50mv_ps = decision[3]
let resolve_100mv_ps = decision[4]
let resolve_250mv_ps = decision[5]

* supply power and clock input charge over one period at 20 mV
let value = threshold + 20e-3
alterparam vdiff = $&value
reset
tran 2p 3.2n
meas tran supply_idle avg i(vdd) from=1.6n to=3.2n
meas tran clock_charge integ i(vclk) from=2.3n to=2.75n
let clock_input_ff = -1e15*clock_charge/vecmax(v(clk))
let power_zero_uw = -1e6*supply_idle*vecmax(v(clk))
alterparam thmid = 1
alterparam trmid = 1
reset
tran 2p 3.2n
meas tran supply_mid avg i(vdd) from=1.6n to=3.2n
let power_mid_uw = -1e6*supply_mid*vecmax(v(clk))
let input_cm_mv = 500*(v(srcp)[0] + v(srcn)[0])

print input_cm_mv offset_mv
print resolve_1mv_ps resolve_5mv_ps resolve_20mv_ps resolve_50mv_ps resolve_100mv_ps resolve_250mv_ps
print unresolved kickback_mv
print power_zero_uw power_mid_uw clock_input_ff
.endc
.end

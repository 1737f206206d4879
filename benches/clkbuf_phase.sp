clkbuf phase, duty, skew and cph delay code

vdd vdd 0 {vdd}

* clock pair, 50 ohm per side, 50 ps edges
* both sides start at vdd/2 and the first edge is a half edge, so the ac coupling
* inside the receiver starts at its steady-state charge
vckp ckp_src 0 pwl(0 {vdd/2} 0.1n {vdd/2} 0.125n {vdd} 0.875n {vdd} 0.925n 0 1.675n 0 1.725n {vdd}) r=0.125n
vckn ckn_src 0 pwl(0 {vdd/2} 0.1n {vdd/2} 0.125n 0 0.875n 0 0.925n {vdd} 1.675n {vdd} 1.725n 0) r=0.125n
rckp ckp_src ckp 50
rckn ckn_src ckn 50

* delay code, one code every four clock periods from 16 ns
* the window must exceed the longest delay of the line plus one period (3.4 ns at the slow corner).
.param start=16n window=6.4n
vcph0 cph0 0 pulse(0 {vdd} {start+window} 20p 20p {window-20p} {2*window})
vcph1 cph1 0 pulse(0 {vdd} {start+2*window} 20p 20p {2*window-20p} {4*window})
vcph2 cph2 0 pulse(0 {vdd} {start+4*window} 20p 20p {4*window-20p} {8*window})
vcph3 cph3 0 pulse(0 {vdd} {start+8*window} 20p 20p {8*window-20p} {16*window})
vcph4 cph4 0 pulse(0 {vdd} {start+16*window} 20p 20p {16*window-20p} {32*window})
vqsel qsel 0 pulse(0 {vdd} {start+32*window} 20p 20p {2*window} {4*window})

x1 ckp ckn qsel cph0 cph1 cph2 cph3 cph4 clk_i clk_ib clk_cal vdd 0 clkbuf

* loads on their own supply: one clkmux per data clock and two clkmux cal inputs, the rest as
* cap_cmim to about 150 ff per data clock and 100 ff on clk_cal
* the deserialiser and divider clock pins (about 5 and 10 ff) are folded into the wire capacitors,
* because their flip-flops make this bench five times slower
vload vload 0 {vdd}
xmux_even clk_i clk_cal 0 0 0 0 0 s_even l_even vload 0 clkmux
xmux_odd clk_ib clk_cal 0 0 0 0 0 s_odd l_odd vload 0 clkmux
xwire_i clk_i 0 cap_cmim w=9.6u l=9.6u m=1
xwire_ib clk_ib 0 cap_cmim w=9.6u l=9.6u m=1
xwire_cal clk_cal 0 cap_cmim w=7.9u l=7.9u m=1

.control
set num_threads=1
tran 5p 229n 0

let period = 1.6n
let half = v(vdd)[0]/2
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let failed = 0

* data clocks at code 0, settled
let tw = 12.8n
let t_i = -1
meas tran t_i when v(clk_i)=$&half rise=1 td=$&tw
if t_i < 0
  let failed = failed + 1
end
let t_if = -1
meas tran t_if when v(clk_i)=$&half fall=1 td=$&t_i
let t_ibf = -1
meas tran t_ibf when v(clk_ib)=$&half fall=1 td=$&tw
let t_q = -1
meas tran t_q when v(x1.clk_q)=$&half rise=1 td=$&t_i
let t_r1 = -1
let t_r2 = -1
let t_f1 = -1
let t_f2 = -1
meas tran t_r1 when v(clk_i)=$&low rise=1 td=$&tw
meas tran t_r2 when v(clk_i)=$&high rise=1 td=$&tw
meas tran t_f1 when v(clk_i)=$&high fall=1 td=$&tw
meas tran t_f2 when v(clk_i)=$&low fall=1 td=$&tw
let t_c = -1
meas tran t_c when v(clk_cal)=$&half rise=1 td=$&t_i
if t_if < 0 | t_ibf < 0 | t_q < 0 | t_r1 < 0 | t_r2 < 0 | t_f1 < 0 | t_f2 < 0 | t_c < 0
  let failed = failed + 1
end
let skew = t_ibf - t_i
if skew > period/2
  let skew = skew - period
end
let delay_q_ps = (t_q - t_i)*1e12
let phase_q_deg = (t_q - t_i)/period*360
let duty_pct = (t_if - t_i)/period*100
let skew_ps = skew*1e12
let rise_ps = (t_r2 - t_r1)*1e12
let fall_ps = (t_f2 - t_f1)*1e12
let cal_phase0_deg = (t_c - t_i)/period*360
echo "phase_q_deg = $&phase_q_deg"
echo "delay_q_ps = $&delay_q_ps"
echo "duty_pct = $&duty_pct"
echo "skew_ps = $&skew_ps"
echo "clk_i_rise_ps = $&rise_ps"
echo "clk_i_fall_ps = $&fall_ps"
echo "cal_phase0_deg = $&cal_phase0_deg"
let t_cf = -1
meas tran t_cf when v(clk_cal)=$&half fall=1 td=$&t_c
if t_cf < 0
  let failed = failed + 1
end
let cal_duty0_pct = (t_cf - t_c)/period*100
echo "cal_duty0_pct = $&cal_duty0_pct"

* supply at code 0 and at code 31
meas tran i_code0 avg i(vdd) from=12.8n to=16n
let tw = 16n + 31*6.4n + 3.2n
let tw2 = tw + 3.2n
meas tran i_code31 avg i(vdd) from=$&tw to=$&tw2
let power_code0_uw = -i_code0*v(vdd)[0]*1e6
let power_code31_uw = -i_code31*v(vdd)[0]*1e6
let supply_code0_ua = -i_code0*1e6
echo "supply_code0_ua = $&supply_code0_ua"
echo "power_code0_uw = $&power_code0_uw"
echo "power_code31_uw = $&power_code31_uw"

* cph sweep
* each delay is taken from the clk_cal edge in the last period of its code window back to the
* clk_q edge less than a period before it, then unwrapped, so that the edge was launched under
* the same code
let delays = vector(32)
let k = 0
let turns = 0
let last = 0
while k < 32
  let tw = 16n + k*6.4n + 4.8n
  let tc_k = -1
  meas tran tc_k when v(clk_cal)=$&half rise=1 td=$&tw
  let tb = tc_k - period
  let tq_k = -1
  meas tran tq_k when v(x1.clk_q)=$&half rise=1 td=$&tb
  if tq_k < 0 | tc_k < 0
    let failed = failed + 1
  end
  let d = tc_k - tq_k + turns*period
  if k > 0
    if d < last - period/2
      let turns = turns + 1
      let d = d + period
    end
  end
  let delays[k] = d
  let last = d
  let k = k + 1
end
let steps = vector(31)
let k = 0
while k < 31
  let steps[k] = delays[k+1] - delays[k]
  let k = k + 1
end
let tw = 16n + 31*6.4n + 4.8n
let t_c31 = -1
let t_cf31 = -1
meas tran t_c31 when v(clk_cal)=$&half rise=1 td=$&tw
meas tran t_cf31 when v(clk_cal)=$&half fall=1 td=$&t_c31
if t_c31 < 0 | t_cf31 < 0
  let failed = failed + 1
end
let cal_duty31_pct = (t_cf31 - t_c31)/period*100
echo "cal_duty31_pct = $&cal_duty31_pct"
let step_min_ps = vecmin(steps)*1e12
let step_max_ps = vecmax(steps)*1e12
let range_ps = (delays[31] - delays[0])*1e12
echo "cph_step_min_ps = $&step_min_ps"
echo "cph_step_max_ps = $&step_max_ps"
echo "cph_range_ps = $&range_ps"
let k = 0
while k < 32
  let d_ps = delays[k]*1e12
  echo "cph_delay_ps[$&k] = $&d_ps"
  let k = k + 1
end

* qsel=1 moves clk_cal by half a period
let tw = 16n + 32*6.4n + 4.8n
let tc_s = -1
meas tran tc_s when v(clk_cal)=$&half rise=1 td=$&tw
let tb = tc_s - period
let tq_s = -1
meas tran tq_s when v(x1.clk_q)=$&half rise=1 td=$&tb
if tq_s < 0 | tc_s < 0
  let failed = failed + 1
end
let qsel_shift = tc_s - tq_s - (delays[0] - floor(delays[0]/period)*period)
if qsel_shift < 0
  let qsel_shift = qsel_shift + period
end
let qsel_shift_deg = qsel_shift/period*360
echo "qsel_shift_deg = $&qsel_shift_deg"

echo "meas_failed = $&failed"
.endc
.end

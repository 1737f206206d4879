clkbuf phase, duty, skew and cph delay code

vdd vdd 0 {vdd}

* clock pair, 50 ohm per side, 50 ps edges
* both sides start at vdd/2 and the first edge is a half edge, so the ac coupling
* inside the receiver starts at its steady-state charge
vckp ckp_src 0 pwl(0 {vdd/2} 0.1n {vdd/2} 0.125n {vdd} 0.875n {vdd} 0.925n 0 1.675n 0 1.725n {vdd}) r=0.125n
vckn ckn_src 0 pwl(0 {vdd/2} 0.1n {vdd/2} 0.125n 0 0.875n 0 0.925n {vdd} 1.675n {vdd} 1.725n 0) r=0.125n
rckp ckp_src ckp 50
rckn ckn_src ckn 50

* clock pads carry the same esd cells as the data pads
xesdckp ckp vdd 0 rx_esd
xesdckn ckn vdd 0 rx_esd

* delay code, one code every four clock periods from 40 ns, codes 0 to 63 at qsel = 0 and then 63
* down to 0 at qsel = 1, so the code never jumps across the range
* the interpolator's coupling takes about 4 ns to settle after a major carry and some 30 ns after
* the clock starts, hence the window and the start
.param start=40n window=6.4n
vcnt0 cnt0 0 pulse(0 {vdd} {start+window} 20p 20p {window-20p} {2*window})
vcnt1 cnt1 0 pulse(0 {vdd} {start+2*window} 20p 20p {2*window-20p} {4*window})
vcnt2 cnt2 0 pulse(0 {vdd} {start+4*window} 20p 20p {4*window-20p} {8*window})
vcnt3 cnt3 0 pulse(0 {vdd} {start+8*window} 20p 20p {8*window-20p} {16*window})
vcnt4 cnt4 0 pulse(0 {vdd} {start+16*window} 20p 20p {16*window-20p} {32*window})
vcnt5 cnt5 0 pulse(0 {vdd} {start+32*window} 20p 20p {32*window-20p} {64*window})
vqsel qsel 0 pulse(0 {vdd} {start+64*window} 20p 20p {128*window} {256*window})

* cph = cnt at qsel = 0 and its complement at qsel = 1, an exclusive or of the two ramps
bcph0 cph0 0 v = {vdd} * (v(cnt0)/{vdd} + v(qsel)/{vdd} - 2 * v(cnt0)/{vdd} * v(qsel)/{vdd})
bcph1 cph1 0 v = {vdd} * (v(cnt1)/{vdd} + v(qsel)/{vdd} - 2 * v(cnt1)/{vdd} * v(qsel)/{vdd})
bcph2 cph2 0 v = {vdd} * (v(cnt2)/{vdd} + v(qsel)/{vdd} - 2 * v(cnt2)/{vdd} * v(qsel)/{vdd})
bcph3 cph3 0 v = {vdd} * (v(cnt3)/{vdd} + v(qsel)/{vdd} - 2 * v(cnt3)/{vdd} * v(qsel)/{vdd})
bcph4 cph4 0 v = {vdd} * (v(cnt4)/{vdd} + v(qsel)/{vdd} - 2 * v(cnt4)/{vdd} * v(qsel)/{vdd})
bcph5 cph5 0 v = {vdd} * (v(cnt5)/{vdd} + v(qsel)/{vdd} - 2 * v(cnt5)/{vdd} * v(qsel)/{vdd})

x1 ckp ckn qsel cph0 cph1 cph2 cph3 cph4 cph5 clk_i clk_ib clk_cal vdd 0 clkbuf

* loads on their own supply: one clkmux per data clock and two clkmux cal inputs, the rest as
* cap_cmim to about 150 ff per data clock and 100 ff on clk_cal
* the deserialiser and divider clock pins (about 5 and 10 ff) are folded into the wire capacitors,
* because their flip-flops make this bench five times slower
vload vload 0 {vdd}
xmux_even clk_i clk_cal 0 0 0 0 0 0 0 0 s_even l_even vload 0 clkmux
xmux_odd clk_ib clk_cal 0 0 0 0 0 0 0 0 s_odd l_odd vload 0 clkmux
xwire_i clk_i 0 cap_cmim w=9.6u l=9.6u m=1
xwire_ib clk_ib 0 cap_cmim w=9.6u l=9.6u m=1
xwire_cal clk_cal 0 cap_cmim w=7.9u l=7.9u m=1

.control
set num_threads=1
tran 5p 864n 0

let period = 1.6n
let window = 6.4n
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
let t_ibr = -1
meas tran t_ibr when v(clk_ib)=$&half rise=1 td=$&t_i
let t_ibr_f = -1
meas tran t_ibr_f when v(clk_ib)=$&half fall=1 td=$&t_ibr
let t_r1 = -1
let t_r2 = -1
let t_f1 = -1
let t_f2 = -1
meas tran t_r1 when v(clk_i)=$&low rise=1 td=$&tw
meas tran t_r2 when v(clk_i)=$&high rise=1 td=$&tw
meas tran t_f1 when v(clk_i)=$&high fall=1 td=$&tw
meas tran t_f2 when v(clk_i)=$&low fall=1 td=$&tw
let t_ckp = -1
let tb = t_i - period
meas tran t_ckp when v(ckp)=$&half rise=1 td=$&tb
let t_ckp1 = -1
let t_ckp2 = -1
meas tran t_ckp1 when v(ckp)=$&low rise=1 td=$&tb
meas tran t_ckp2 when v(ckp)=$&high rise=1 td=$&tb
if t_if < 0 | t_ibf < 0 | t_ibr < 0 | t_ibr_f < 0 | t_r1 < 0 | t_r2 < 0 | t_f1 < 0 | t_f2 < 0 | t_ckp < 0 | t_ckp1 < 0 | t_ckp2 < 0
  let failed = failed + 1
end
let skew = t_ibf - t_i
if skew > period/2
  let skew = skew - period
end
let clk_i_after_ckp_ps = (t_i - t_ckp)*1e12
let duty_pct = (t_if - t_i)/period*100
let skew_ps = skew*1e12
let spacing_error_ps = (t_ibr - t_i - period/2)*1e12
let clk_ib_duty_pct = (t_ibr_f - t_ibr)/period*100
let rise_ps = (t_r2 - t_r1)*1e12
let ckp_rise_ps = (t_ckp2 - t_ckp1)*1e12
let source_edges = floor((t_ckp - 0.1n)/period + 0.5)
let ckp_after_source_ps = (t_ckp - 0.1n - source_edges*period)*1e12
let fall_ps = (t_f2 - t_f1)*1e12
echo "ckp_rise_ps = $&ckp_rise_ps"
echo "ckp_after_source_ps = $&ckp_after_source_ps"
echo "clk_i_after_ckp_ps = $&clk_i_after_ckp_ps"
echo "duty_pct = $&duty_pct"
echo "skew_ps = $&skew_ps"
echo "spacing_error_ps = $&spacing_error_ps"
echo "clk_ib_duty_pct = $&clk_ib_duty_pct"
echo "clk_i_rise_ps = $&rise_ps"
echo "clk_i_fall_ps = $&fall_ps"

* cph sweep at both qsel settings, window k holds code k at qsel = 0 and code 127 - k at qsel = 1
* each delay runs from a clk_i edge in the third period of the window to the next clk_cal edge,
* so the edge was launched two periods after the code change and lands inside the window
let delays = vector(128)
let clk_i_edges = vector(128)
let k = 0
let turns = 0
let last = 0
while k < 128
  let tw = 40n + k*window + 2*period
  let ti_k = -1
  meas tran ti_k when v(clk_i)=$&half rise=1 td=$&tw
  let tc_k = -1
  meas tran tc_k when v(clk_cal)=$&half rise=1 td=$&ti_k
  if ti_k < 0 | tc_k < 0 | tc_k > ti_k + period
    let failed = failed + 1
  end
  if k = 64
    let turns = 0
  end
  let d = tc_k - ti_k + turns*period
  if k > 0 & k <> 64
    if d < last - period/2
      let turns = turns + 1
      let d = d + period
    end
    if d > last + period/2
      let turns = turns - 1
      let d = d - period
    end
  end
  let delays[k] = d
  let clk_i_edges[k] = ti_k
  let last = d
  let k = k + 1
end

* steps and range at qsel = 0, the shift of qsel = 1 against half a period at every code
let steps = vector(63)
let k = 0
while k < 63
  let steps[k] = delays[k+1] - delays[k]
  let k = k + 1
end
let shift_error = vector(64)
let k = 0
while k < 64
  let s = delays[127-k] - delays[k]
  let s = s - floor(s/period)*period
  let shift_error[k] = s - period/2
  let k = k + 1
end
let steps1 = vector(63)
let k = 0
while k < 63
  let steps1[k] = delays[126-k] - delays[127-k]
  let k = k + 1
end
let step_min_ps = vecmin(steps)*1e12
let step_max_ps = vecmax(steps)*1e12
let step1_min_ps = vecmin(steps1)*1e12
let step1_max_ps = vecmax(steps1)*1e12
let range_ps = (delays[63] - delays[0])*1e12
let cal_after_clk_i0_ps = delays[0]*1e12
let cal_after_clk_i63_ps = delays[63]*1e12
let qsel_shift0_ps = (shift_error[0] + period/2)*1e12
let qsel_shift63_ps = (shift_error[63] + period/2)*1e12
let qsel_error_max_ps = vecmax(abs(shift_error))*1e12
echo "cal_after_clk_i_cph0_ps = $&cal_after_clk_i0_ps"
echo "cal_after_clk_i_cph63_ps = $&cal_after_clk_i63_ps"
echo "cph_step_min_ps = $&step_min_ps"
echo "cph_step_max_ps = $&step_max_ps"
echo "cph_step_min_qsel1_ps = $&step1_min_ps"
echo "cph_step_max_qsel1_ps = $&step1_max_ps"
echo "cph_range_ps = $&range_ps"
echo "qsel_shift_cph0_ps = $&qsel_shift0_ps"
echo "qsel_shift_cph63_ps = $&qsel_shift63_ps"
echo "qsel_shift_error_max_ps = $&qsel_error_max_ps"
let k = 0
while k < 64
  let d_ps = delays[k]*1e12
  let d1_ps = delays[127-k]*1e12
  echo "cph_delay_ps[$&k] = $&d_ps $&d1_ps"
  let k = k + 1
end

* clk_i against the cph code, from the code 0 and code 63 windows at qsel = 0
let moved = clk_i_edges[63] - clk_i_edges[0]
let moved = moved - floor(moved/period + 0.5)*period
let clk_i_shift_ps = moved*1e12
echo "clk_i_shift_cph63_ps = $&clk_i_shift_ps"

* clk_cal duty cycle from the edge in the third period of a window, whose fall is under the same code
let t_c0 = -1
let t_cf0 = -1
let tw = 40n + 2*period
meas tran t_c0 when v(clk_cal)=$&half rise=1 td=$&tw
meas tran t_cf0 when v(clk_cal)=$&half fall=1 td=$&t_c0
let t_c63 = -1
let t_cf63 = -1
let tw = 40n + 63*window + 2*period
meas tran t_c63 when v(clk_cal)=$&half rise=1 td=$&tw
meas tran t_cf63 when v(clk_cal)=$&half fall=1 td=$&t_c63
if t_c0 < 0 | t_cf0 < 0 | t_c63 < 0 | t_cf63 < 0
  let failed = failed + 1
end
let cal_duty0_pct = (t_cf0 - t_c0)/period*100
let cal_duty63_pct = (t_cf63 - t_c63)/period*100
echo "cal_duty0_pct = $&cal_duty0_pct"
echo "cal_duty63_pct = $&cal_duty63_pct"

* supply at code 0 and at code 63, two periods inside each window
let tw = 40n + 3*period/2
let tw2 = tw + 2*period
meas tran i_code0 avg i(vdd) from=$&tw to=$&tw2
let tw = 40n + 63*window + 3*period/2
let tw2 = tw + 2*period
meas tran i_code63 avg i(vdd) from=$&tw to=$&tw2
let power_code0_uw = -i_code0*v(vdd)[0]*1e6
let power_code63_uw = -i_code63*v(vdd)[0]*1e6
echo "power_code0_uw = $&power_code0_uw"
echo "power_code63_uw = $&power_code63_uw"

echo "meas_failed = $&failed"
.endc
.end

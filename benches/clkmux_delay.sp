clkmux delays, edges and late code

vdd vdd 0 {vdd}

* clocks from a clkbuf-like driver, 100 ohm and 50 ps edges, clk_cal a quarter period later
vdata data_src 0 pulse(0 {vdd} 0.2n 50p 50p 750p 1.6n)
vcal cal_src 0 pulse(0 {vdd} 0.6n 50p 50p 750p 1.6n)
rdata data_src clk_data 100
rcal cal_src clk_cal 100

* cal high from 6.4 ns to 12.8 ns, then one late code every three periods: the coarse
* codes 0 to 15 with fine code 0, then the fine codes 0 to 7 at coarse code 4
vsel cal 0 pwl(0 0 6.4n 0 6.42n {vdd} 12.8n {vdd} 12.82n 0)
vlate0 late0 0 pwl(0 0 94.4n 0 94.42n {vdd} 99.2n {vdd} 99.22n 0 104.0n 0 104.02n {vdd} 108.8n {vdd} 108.82n 0 113.6n 0 113.62n {vdd} 118.4n {vdd} 118.42n 0 123.2n 0 123.22n {vdd})
vlate1 late1 0 pwl(0 0 99.2n 0 99.22n {vdd} 108.8n {vdd} 108.82n 0 118.4n 0 118.42n {vdd})
vlate2 late2 0 pwl(0 0 108.8n 0 108.82n {vdd})
vlate3 late3 0 pwl(0 0 17.6n 0 17.62n {vdd} 22.4n {vdd} 22.42n 0 27.2n 0 27.22n {vdd} 32.0n {vdd} 32.02n 0 36.8n 0 36.82n {vdd} 41.6n {vdd} 41.62n 0 46.4n 0 46.42n {vdd} 51.2n {vdd} 51.22n 0 56.0n 0 56.02n {vdd} 60.8n {vdd} 60.82n 0 65.6n 0 65.62n {vdd} 70.4n {vdd} 70.42n 0 75.2n 0 75.22n {vdd} 80.0n {vdd} 80.02n 0 84.8n 0 84.82n {vdd} 89.6n {vdd} 89.62n 0)
vlate4 late4 0 pwl(0 0 22.4n 0 22.42n {vdd} 32.0n {vdd} 32.02n 0 41.6n 0 41.62n {vdd} 51.2n {vdd} 51.22n 0 60.8n 0 60.82n {vdd} 70.4n {vdd} 70.42n 0 80.0n 0 80.02n {vdd} 89.6n {vdd} 89.62n 0)
vlate5 late5 0 pwl(0 0 32.0n 0 32.02n {vdd} 51.2n {vdd} 51.22n 0 70.4n 0 70.42n {vdd})
vlate6 late6 0 pwl(0 0 51.2n 0 51.22n {vdd} 89.6n {vdd} 89.62n 0)

x1 clk_data clk_cal cal late0 late1 late2 late3 late4 late5 late6 clk_s clk_late vdd 0 clkmux

* clk_s load, two slicers (tail 4u, two precharge 1u) and four dac clock gates, wire as cap_cmim
xtail1 0 clk_s 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xtail2 0 clk_s 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xpre1 vload clk_s vload vload sg13_lv_pmos w=1u l=0.13u ng=1 m=4
xdac1 0 clk_s 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=8
xwire_s clk_s 0 cap_cmim w=5.5u l=5.5u m=1

* clk_late load, two pd flip-flop sets and wire
* own supply so that the block's current is measured alone
vload vload 0 {vdd}
xpd1 0 0 clk_late vload 0 0 0 up1 dn1 lu1 ld1 vload 0 pd
xpd2 0 0 clk_late vload 0 0 0 up2 dn2 lu2 ld2 vload 0 pd
xwire_l clk_late 0 cap_cmim w=4u l=4u m=1

.control
set num_threads=1
tran 5p 129.6n 0

let period = 1.6n
let half = v(vdd)[0]/2
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let failed = 0

* data path, cal=0
let tw = 3.2n
let td_r = -1
let ts_r = -1
let td_f = -1
let ts_f = -1
meas tran td_r when v(clk_data)=$&half rise=1 td=$&tw
meas tran ts_r when v(clk_s)=$&half rise=1 td=$&td_r
meas tran td_f when v(clk_data)=$&half fall=1 td=$&tw
meas tran ts_f when v(clk_s)=$&half fall=1 td=$&td_f
if td_r < 0 | ts_r < 0 | td_f < 0 | ts_f < 0
  let failed = failed + 1
end
let s_data_rise_ps = (ts_r - td_r)*1e12
let s_data_fall_ps = (ts_f - td_f)*1e12
let s_duty_pct = (ts_f - ts_r)/period*100
echo "clk_s_from_data_rise_ps = $&s_data_rise_ps"
echo "clk_s_from_data_fall_ps = $&s_data_fall_ps"
echo "clk_s_duty_pct = $&s_duty_pct"

* edges at clk_s and clk_late
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t1 when v(clk_s)=$&low rise=1 td=$&tw
meas tran t2 when v(clk_s)=$&high rise=1 td=$&tw
meas tran t3 when v(clk_s)=$&high fall=1 td=$&tw
meas tran t4 when v(clk_s)=$&low fall=1 td=$&tw
if t1 < 0 | t2 < 0 | t3 < 0 | t4 < 0
  let failed = failed + 1
end
let s_rise_ps = (t2 - t1)*1e12
let s_fall_ps = (t4 - t3)*1e12
echo "clk_s_rise_ps = $&s_rise_ps"
echo "clk_s_fall_ps = $&s_fall_ps"
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t1 when v(clk_late)=$&low rise=1 td=$&tw
meas tran t2 when v(clk_late)=$&high rise=1 td=$&tw
meas tran t3 when v(clk_late)=$&high fall=1 td=$&tw
meas tran t4 when v(clk_late)=$&low fall=1 td=$&tw
if t1 < 0 | t2 < 0 | t3 < 0 | t4 < 0
  let failed = failed + 1
end
let l_rise_ps = (t2 - t1)*1e12
let l_fall_ps = (t4 - t3)*1e12
echo "clk_late_rise_ps = $&l_rise_ps"
echo "clk_late_fall_ps = $&l_fall_ps"

* cal path, cal=1
let tw = 9.6n
let tc_r = -1
let tsc_r = -1
let tc_f = -1
let tsc_f = -1
meas tran tc_r when v(clk_cal)=$&half rise=1 td=$&tw
meas tran tsc_r when v(clk_s)=$&half rise=1 td=$&tc_r
meas tran tc_f when v(clk_cal)=$&half fall=1 td=$&tw
meas tran tsc_f when v(clk_s)=$&half fall=1 td=$&tc_f
if tc_r < 0 | tsc_r < 0 | tc_f < 0 | tsc_f < 0
  let failed = failed + 1
end
let s_cal_rise_ps = (tsc_r - tc_r)*1e12
let s_cal_fall_ps = (tsc_f - tc_f)*1e12
let path_mismatch_ps = s_cal_rise_ps - s_data_rise_ps
echo "clk_s_from_cal_rise_ps = $&s_cal_rise_ps"
echo "clk_s_from_cal_fall_ps = $&s_cal_fall_ps"
echo "path_mismatch_ps = $&path_mismatch_ps"

* supply, cal=0 at late code 0 and 15
meas tran i_code0 avg i(vdd) from=3.2n to=6.4n
let tw = 12.8n + 15*4.8n + 1.6n
let tw2 = tw + 3.2n
meas tran i_code15 avg i(vdd) from=$&tw to=$&tw2
let power_code0_uw = -i_code0*v(vdd)[0]*1e6
let power_code15_uw = -i_code15*v(vdd)[0]*1e6
echo "power_code0_uw = $&power_code0_uw"
echo "power_code15_uw = $&power_code15_uw"

* late code sweep, rising clk_late after rising clk_s
let delays = vector(16)
let k = 0
while k < 16
  let tw = 12.8n + k*4.8n + 3.2n
  let ts_k = -1
  let tl_k = -1
  meas tran ts_k when v(clk_s)=$&half rise=1 td=$&tw
  meas tran tl_k when v(clk_late)=$&half rise=1 td=$&ts_k
  if ts_k < 0 | tl_k < 0
    let failed = failed + 1
  end
  let delays[k] = tl_k - ts_k
  let d_ps = delays[k]*1e12
  echo "late_delay_ps[$&k] = $&d_ps"
  let k = k + 1
end
let steps = vector(15)
let k = 0
while k < 15
  let steps[k] = delays[k+1] - delays[k]
  let k = k + 1
end
let step_min_ps = vecmin(steps)*1e12
let step_max_ps = vecmax(steps)*1e12
let late_min_ps = delays[0]*1e12
let late_max_ps = delays[15]*1e12
echo "late_min_ps = $&late_min_ps"
echo "late_max_ps = $&late_max_ps"
echo "late_step_min_ps = $&step_min_ps"
echo "late_step_max_ps = $&step_max_ps"

* fine code sweep at coarse code 4
let fine = vector(8)
let k = 0
while k < 8
  let tw = 12.8n + (16 + k)*4.8n + 3.2n
  let ts_k = -1
  let tl_k = -1
  meas tran ts_k when v(clk_s)=$&half rise=1 td=$&tw
  meas tran tl_k when v(clk_late)=$&half rise=1 td=$&ts_k
  if ts_k < 0 | tl_k < 0
    let failed = failed + 1
  end
  let fine[k] = tl_k - ts_k
  let d_ps = fine[k]*1e12
  echo "fine_delay_ps[$&k] = $&d_ps"
  let k = k + 1
end
let fine_steps = vector(7)
let k = 0
while k < 7
  let fine_steps[k] = fine[k+1] - fine[k]
  let k = k + 1
end
let fine_step_min_ps = vecmin(fine_steps)*1e12
let fine_step_max_ps = vecmax(fine_steps)*1e12
let fine_range_ps = (fine[7] - fine[0])*1e12
let coarse_step_ps = (delays[5] - delays[4])*1e12
echo "fine_step_min_ps = $&fine_step_min_ps"
echo "fine_step_max_ps = $&fine_step_max_ps"
echo "fine_range_ps = $&fine_range_ps"
echo "coarse_step_at_4_ps = $&coarse_step_ps"

echo "meas_failed = $&failed"
.endc
.end

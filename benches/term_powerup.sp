rx_term power-up and input impedance
* reset_words is the logic's default reset count, which make term-powerup passes
.param wordclock=156.25e6
.param treset={reset_words / wordclock}

* transmitter at its common mode, 50 ohm and 100 nF per side, into pads with the kit esd
* and the bench make-up to 200 fF, vsense giving the termination's own supply current
.subckt powerup vcm padp padn pre vdd vss txcm=0.6
vtx tx 0 pwl(0 0 1u {txcm})
rtxp tx txp 50
rtxn tx txn 50
ccouplep txp padp 100n
ccouplen txn padn 100n
xesdp padp vdd vss rx_esd
xesdn padn vdd vss rx_esd
cpadp padp vss 148f
cpadn padn vss 148f
vsense vdd vddterm 0
xterm padp padn vcm pre vddterm vss rx_term
.ends

* supplies ramp from zero so every node starts discharged
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0

* reset step, pre through the driving gate's resistance
vpre prein 0 pwl(0 0 1u {vdd} {treset} {vdd} {treset+1n} 0)
vreset resetlength 0 {treset}

* transmitter common mode at ground, mid-supply and vdd
rprelow prein prelow 200
rpremid prein premid 200
rprehigh prein prehigh 200
xlow vcmlow padplow padnlow prelow vdd vss powerup txcm=0
xmid vcmmid padpmid padnmid premid vdd vss powerup txcm=0.6
xhigh vcmhigh padphigh padnhigh prehigh vdd vss powerup txcm={vdd}

* second copy on a steady supply with pre low gives the target and zdiff
vddsteady vddsteady 0 {vdd}
vtest testp testn dc 0 ac 1
xsteady testp testn vcmsteady vss vddsteady vss rx_term

.control
ac lin 37 100e6 1e9
let zdiff = 1 / mag(i(vtest))
meas ac zdiff_625 find zdiff at=625e6
meas ac zdiff_low min zdiff
meas ac zdiff_high max zdiff
echo "zdiff_ohm = $&zdiff_625"
echo "zdiff_min_ohm = $&zdiff_low"
echo "zdiff_max_ohm = $&zdiff_high"

let tstop = @vreset[dc] + 20u
tran 20n $&tstop 0 100n
* times printed by $& carry six digits and can land past the release or the end of the run,
* so the figures are taken 10 ns before the release and 0.5 us before the end
let treset = @vreset[dc]
let tend = treset - 10n
let tsettled = treset + 19.5u
let tbefore = treset - 1u
let tafter = treset + 19u
let release_us = treset * 1e6
echo "release_us = $&release_us"
meas tran target find v(vcmsteady) at=$&tend
let tap_target_v = target
let tap_ratio = target / v(vddsteady)[0]
echo "tap_target_v = $&tap_target_v"
echo "tap_ratio = $&tap_ratio"

* errors at the release for each transmitter common mode
let padcm_low = (v(padplow) + v(padnlow)) / 2
meas tran tap_end_low find v(vcmlow) at=$&tend
meas tran padcm_end_low find padcm_low at=$&tend
meas tran tap_after_low find v(vcmlow) at=$&tsettled
let tap_error_mv_low = abs(tap_end_low - target) * 1e3
let pad_cm_error_mv_low = abs(padcm_end_low - target) * 1e3
let term_cm_error_mv_low = (tap_error_mv_low + pad_cm_error_mv_low + abs(tap_error_mv_low - pad_cm_error_mv_low)) / 2
let release_step_mv_low = (tap_after_low - tap_end_low) * 1e3
echo "tap_error_mv_low = $&tap_error_mv_low"
echo "pad_cm_error_mv_low = $&pad_cm_error_mv_low"
echo "term_cm_error_mv_low = $&term_cm_error_mv_low"
echo "release_step_mv_low = $&release_step_mv_low"

let padcm_mid = (v(padpmid) + v(padnmid)) / 2
meas tran tap_end_mid find v(vcmmid) at=$&tend
meas tran padcm_end_mid find padcm_mid at=$&tend
meas tran tap_after_mid find v(vcmmid) at=$&tsettled
let tap_error_mv_mid = abs(tap_end_mid - target) * 1e3
let pad_cm_error_mv_mid = abs(padcm_end_mid - target) * 1e3
let term_cm_error_mv_mid = (tap_error_mv_mid + pad_cm_error_mv_mid + abs(tap_error_mv_mid - pad_cm_error_mv_mid)) / 2
let release_step_mv_mid = (tap_after_mid - tap_end_mid) * 1e3
echo "tap_error_mv_mid = $&tap_error_mv_mid"
echo "pad_cm_error_mv_mid = $&pad_cm_error_mv_mid"
echo "term_cm_error_mv_mid = $&term_cm_error_mv_mid"
echo "release_step_mv_mid = $&release_step_mv_mid"

let padcm_high = (v(padphigh) + v(padnhigh)) / 2
meas tran tap_end_high find v(vcmhigh) at=$&tend
meas tran padcm_end_high find padcm_high at=$&tend
meas tran tap_after_high find v(vcmhigh) at=$&tsettled
let tap_error_mv_high = abs(tap_end_high - target) * 1e3
let pad_cm_error_mv_high = abs(padcm_end_high - target) * 1e3
let term_cm_error_mv_high = (tap_error_mv_high + pad_cm_error_mv_high + abs(tap_error_mv_high - pad_cm_error_mv_high)) / 2
let release_step_mv_high = (tap_after_high - tap_end_high) * 1e3
echo "tap_error_mv_high = $&tap_error_mv_high"
echo "pad_cm_error_mv_high = $&pad_cm_error_mv_high"
echo "term_cm_error_mv_high = $&term_cm_error_mv_high"
echo "release_step_mv_high = $&release_step_mv_high"
* worst of the three, and the mid-supply copy's supply current before and after the release
let worst_low_mid = (term_cm_error_mv_low + term_cm_error_mv_mid + abs(term_cm_error_mv_low - term_cm_error_mv_mid)) / 2
let term_cm_error_mv = (worst_low_mid + term_cm_error_mv_high + abs(worst_low_mid - term_cm_error_mv_high)) / 2
let step_low_mid = (abs(release_step_mv_low) + abs(release_step_mv_mid) + abs(abs(release_step_mv_low) - abs(release_step_mv_mid))) / 2
let release_step_mv = (step_low_mid + abs(release_step_mv_high) + abs(step_low_mid - abs(release_step_mv_high))) / 2
meas tran supply_reset find i(v.xmid.vsense) at=$&tbefore
meas tran supply_after find i(v.xmid.vsense) at=$&tafter
let precharge_ma = supply_reset * 1e3
let divider_ua = supply_after * 1e6
echo "term_cm_error_mv = $&term_cm_error_mv"
echo "release_step_mv = $&release_step_mv"
echo "precharge_ma = $&precharge_ma"
echo "divider_ua = $&divider_ua"
wrdata term_powerup.txt v(vcmsteady) v(vcmlow) padcm_low v(vcmmid) padcm_mid v(vcmhigh) padcm_high v(prelow)
.endc
.end

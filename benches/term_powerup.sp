rx_term power-up and input impedance
.param txcm=0.6 treset=209.7152u

* supplies ramp from zero so every node starts discharged
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0

* transmitter at its common mode, 50 ohm and 100 nF per side
vtx tx 0 pwl(0 0 1u {txcm})
rtxp tx txp 50
rtxn tx txn 50
ccouplep txp padp 100n
ccouplen txn padn 100n

* pads with the kit esd and the bench make-up to 200 fF
xesdp padp vdd vss rx_esd
xesdn padn vdd vss rx_esd
cpadp padp vss 148f
cpadn padn vss 148f

* reset step, pre through the driving gate's resistance
vpre prein 0 pwl(0 0 1u {vdd} {treset} {vdd} {treset+1n} 0)
rpre prein pre 200
xterm padp padn vcm pre vdd vss rx_term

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

tran 20n 230u 0 100n
let padcm = (v(padp) + v(padn)) / 2
meas tran target find v(vcmsteady) at=209.7152u
meas tran tap_end find v(vcm) at=209.7152u
meas tran padcm_end find padcm at=209.7152u
meas tran tap_after find v(vcm) at=229.7152u
meas tran supply_reset find i(vdd) at=200u
meas tran supply_after find i(vdd) at=229u

let tap_error_mv = abs(tap_end - target) * 1e3
let pad_error_mv = abs(padcm_end - target) * 1e3
let term_cm_error_mv = (tap_error_mv + pad_error_mv + abs(tap_error_mv - pad_error_mv)) / 2
let release_step_mv = (tap_after - tap_end) * 1e3
let tap_target_v = target
let tap_ratio = target / v(vddsteady)[0]
let precharge_ma = -supply_reset * 1e3
let divider_ua = -supply_after * 1e6
echo "tap_target_v = $&tap_target_v"
echo "tap_ratio = $&tap_ratio"
echo "tap_error_mv = $&tap_error_mv"
echo "pad_cm_error_mv = $&pad_error_mv"
echo "term_cm_error_mv = $&term_cm_error_mv"
echo "release_step_mv = $&release_step_mv"
echo "precharge_ma = $&precharge_ma"
echo "divider_ua = $&divider_ua"
wrdata term_powerup.txt v(vcm) padcm v(padp) v(padn) v(pre)
.endc
.end

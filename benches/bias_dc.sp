bias operating point and mirror accuracy
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0

* bias current from a source with 1 Mohm output resistance, ramped with vdd in the transient
ibias vss ibias dc 100u pwl(0 0 1u 100u)
rbias ibias vss 1meg
xbias ibias nbias_ctle nbias_dac vdd vss bias

* ctle tails, two m=40 copies at the tail drain voltage
xtailp tailp nbias_ctle vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=40
xtailn tailn nbias_ctle vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=40
vtailp tailp vss 0.3
vtailn tailn vss 0.3

* dac reference copies, m=8 at a slicer node voltage
xdac dac nbias_dac vss vss sg13_lv_nmos w=1u l=1u ng=1 m=8
vdac dac vss 0.5

.control
op
let ctle_ref_ua = @n.xbias.xm8.nsg13_lv_nmos[ids] * 1e6
let dac_ref_ua = @n.xbias.xm9.nsg13_lv_nmos[ids] * 1e6
let copy_ua = @n.xbias.xm2.nsg13_lv_nmos[ids] * 1e6
let tail_ma = -i(vtailp) * 1e3
let dac_unit_ua = -i(vdac) / 8 * 1e6
let bias_supply_ua = -i(vdd) * 1e6
let bias_power_uw = bias_supply_ua * v(vdd)
let nbias_ctle_v = v(nbias_ctle)
let nbias_dac_v = v(nbias_dac)
let ibias_v = v(ibias)
let ibias_headroom_v = v(vdd) - v(ibias)
let copy_drain_offset_mv = (v(xbias.copy) - v(ibias)) * 1e3

* saturation margin (vds - vdsat) of every mirror device, the start-up device left out
let m1_sat_mv = (@n.xbias.xm1.nsg13_lv_nmos[vds] - @n.xbias.xm1.nsg13_lv_nmos[vdss]) * 1e3
let m2_sat_mv = (@n.xbias.xm2.nsg13_lv_nmos[vds] - @n.xbias.xm2.nsg13_lv_nmos[vdss]) * 1e3
let m3_sat_mv = (@n.xbias.xm3.nsg13_lv_nmos[vds] - @n.xbias.xm3.nsg13_lv_nmos[vdss]) * 1e3
let m4_sat_mv = (@n.xbias.xm4.nsg13_lv_pmos[vds] - @n.xbias.xm4.nsg13_lv_pmos[vdss]) * 1e3
let m5_sat_mv = (@n.xbias.xm5.nsg13_lv_pmos[vds] - @n.xbias.xm5.nsg13_lv_pmos[vdss]) * 1e3
let m6_sat_mv = (@n.xbias.xm6.nsg13_lv_pmos[vds] - @n.xbias.xm6.nsg13_lv_pmos[vdss]) * 1e3
let m7_sat_mv = (@n.xbias.xm7.nsg13_lv_pmos[vds] - @n.xbias.xm7.nsg13_lv_pmos[vdss]) * 1e3
let m8_sat_mv = (@n.xbias.xm8.nsg13_lv_nmos[vds] - @n.xbias.xm8.nsg13_lv_nmos[vdss]) * 1e3
let m9_sat_mv = (@n.xbias.xm9.nsg13_lv_nmos[vds] - @n.xbias.xm9.nsg13_lv_nmos[vdss]) * 1e3
let m10_sat_mv = (@n.xbias.xm10.nsg13_lv_nmos[vds] - @n.xbias.xm10.nsg13_lv_nmos[vdss]) * 1e3
let m11_sat_mv = (@n.xbias.xm11.nsg13_lv_nmos[vds] - @n.xbias.xm11.nsg13_lv_nmos[vdss]) * 1e3
compose margins values $&m1_sat_mv $&m2_sat_mv $&m3_sat_mv $&m4_sat_mv $&m5_sat_mv $&m6_sat_mv $&m7_sat_mv $&m8_sat_mv $&m9_sat_mv $&m10_sat_mv $&m11_sat_mv
let sat_min_mv = vecmin(margins)
let startup_leak_pa = @n.xbias.xm12.nsg13_lv_nmos[ids] * 1e12

echo "ctle_ref_ua = $&ctle_ref_ua"
echo "dac_ref_ua = $&dac_ref_ua"
echo "copy_ua = $&copy_ua"
echo "tail_ma = $&tail_ma"
echo "dac_unit_ua = $&dac_unit_ua"
echo "nbias_ctle_v = $&nbias_ctle_v"
echo "nbias_dac_v = $&nbias_dac_v"
echo "ibias_v = $&ibias_v"
echo "ibias_headroom_v = $&ibias_headroom_v"
echo "copy_drain_offset_mv = $&copy_drain_offset_mv"
echo "m1_sat_mv = $&m1_sat_mv"
echo "m2_sat_mv = $&m2_sat_mv"
echo "m3_sat_mv = $&m3_sat_mv"
echo "m4_sat_mv = $&m4_sat_mv"
echo "m5_sat_mv = $&m5_sat_mv"
echo "m6_sat_mv = $&m6_sat_mv"
echo "m7_sat_mv = $&m7_sat_mv"
echo "m8_sat_mv = $&m8_sat_mv"
echo "m9_sat_mv = $&m9_sat_mv"
echo "m10_sat_mv = $&m10_sat_mv"
echo "m11_sat_mv = $&m11_sat_mv"
echo "sat_min_mv = $&sat_min_mv"
echo "startup_leak_pa = $&startup_leak_pa"
echo "bias_supply_ua = $&bias_supply_ua"
echo "bias_power_uw = $&bias_power_uw"

* start-up from zero supply and bias current
set ctle_op = $&nbias_ctle_v
set dac_op = $&nbias_dac_v
let dac_target = 0.9 * nbias_dac_v
set dac_target = $&dac_target
tran 10n 20u
meas tran startup_s when v(nbias_dac)=$dac_target rise=1
let startup_us = startup_s * 1e6
let last = length(v(nbias_dac)) - 1
let startup_ctle_mv = (v(nbias_ctle)[last] - $ctle_op) * 1e3
let startup_dac_mv = (v(nbias_dac)[last] - $dac_op) * 1e3
echo "startup_us = $&startup_us"
echo "startup_ctle_mv = $&startup_ctle_mv"
echo "startup_dac_mv = $&startup_dac_mv"
.endc
.end

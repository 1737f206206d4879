bias operating point and mirror accuracy
vdd vdd 0 {vdd}
vss vss 0 0

* bias current from a source with 1 Mohm output resistance
ibias vss ibias 100u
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
let ctle_ref_ua = @n.xbias.xm2.nsg13_lv_nmos[ids] / 4 * 1e6
let dac_ref_ua = @n.xbias.xm7.nsg13_lv_nmos[ids] * 1e6
let tail_ma = -i(vtailp) * 1e3
let dac_unit_ua = -i(vdac) / 8 * 1e6
let bias_supply_ua = -i(vdd) * 1e6
let bias_power_uw = bias_supply_ua * v(vdd)
let nbias_ctle_v = v(nbias_ctle)
let nbias_dac_v = v(nbias_dac)
let ibias_v = v(ibias)
let ibias_headroom_v = v(vdd) - v(ibias)
echo "ctle_ref_ua = $&ctle_ref_ua"
echo "dac_ref_ua = $&dac_ref_ua"
echo "tail_ma = $&tail_ma"
echo "dac_unit_ua = $&dac_unit_ua"
echo "nbias_ctle_v = $&nbias_ctle_v"
echo "nbias_dac_v = $&nbias_dac_v"
echo "ibias_v = $&ibias_v"
echo "ibias_headroom_v = $&ibias_headroom_v"
echo "bias_supply_ua = $&bias_supply_ua"
echo "bias_power_uw = $&bias_power_uw"
.endc
.end

rx_esd pad capacitance at 0.8 V
vdd vdd 0 {vdd}
vss vss 0 0

vsource source 0 dc 0.8 ac 1
rsource source pad 50
xesd pad vdd vss rx_esd

.control
ac lin 37 100e6 1e9
let admittance = (v(source) - v(pad)) / 50 / v(pad)
let capacitance = imag(admittance) / (2 * pi * frequency)
meas ac esd_cap find capacitance at=625e6
meas ac esd_cap_low find capacitance at=100e6
let esd_cap_ff = esd_cap * 1e15
let esd_cap_100meg_ff = esd_cap_low * 1e15
echo "esd_cap_ff = $&esd_cap_ff"
echo "esd_cap_100meg_ff = $&esd_cap_100meg_ff"
.endc
.end

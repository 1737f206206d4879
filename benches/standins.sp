* behavioural stand-ins of the lane's leaves, for bringing up the lane bench only

.func high(x) {0.5 * (1 + tanh(50 * x))}
.model closed_low sw vt=-0.6 vh=0.05 ron=100 roff=1e12
.model closed_high sw vt=0.6 vh=0.05 ron=100 roff=1e12

.subckt rx_esd pad vdd vss
c1 pad vss 52f
.ends

.subckt rx_term padp padn vcm pre vdd vss
r1 padp vcm 50
r2 padn vcm 50
rtop vdd vcm 4.8k
rbottom vcm vss 9.6k
c1 vcm vss 20p
bforce force vss v = 0.667 * v(vdd)
s1 force vcm pre vss closed_high
.ends

.subckt bias ibias nbias_ctle nbias_dac vdd vss
r1 ibias vss 6k
bctle ctle vss v = 0.6
r2 ctle nbias_ctle 10k
bdac dac vss v = 0.6
r3 dac nbias_dac 10k
.ends

* linear ctle, zero set by the boost code, poles at 1.5 and 3 GHz
.subckt ctle inp inn outp outn boost0 boost1 nbias vdd vss
c1 inp vss 20f
c2 inn vss 20f
e1 x vss inp inn 1
c3 x peak 1p
r1 peak vss 106
by y vss v = v(x) + (1.5 + 2 * (v(boost0) + 2 * v(boost1)) / v(vdd)) * v(peak)
r2 y z 53
c4 z vss 1p
bp p vss v = 0.9 + 0.75 * v(z)
bn n vss v = 0.9 - 0.75 * v(z)
r3 p outp 300
r4 n outn 300
.ends

* calibration clock is clk_i or clk_ib delayed by a quarter period, cph not modelled
.subckt clkbuf ckp ckn qsel cph0 cph1 cph2 cph3 cph4 cph5 clk_i clk_ib clk_cal vdd vss
c1 ckp vss 50f
c2 ckn vss 50f
bi i vss v = v(vdd) * high(v(ckp) - v(ckn))
r1 i clk_i 100
c3 clk_i vss 100f
bib ib vss v = v(vdd) * high(v(ckn) - v(ckp))
r2 ib clk_ib 100
c4 clk_ib vss 100f
bq q vss v = v(clk_i) + (v(clk_ib) - v(clk_i)) * high(v(qsel) - 0.5 * v(vdd))
t1 q vss qd vss z0=50 td=400p
r3 qd vss 50
bcal cal vss v = v(vdd) * high(v(qd) - 0.5 * v(vdd))
r4 cal clk_cal 100
c5 clk_cal vss 100f
.ends

* late clock fixed at 300 ps, late code not modelled
.subckt clkmux clk_data clk_cal cal late0 late1 late2 late3 late4 late5 late6 clk_s clk_late vdd vss
bs s vss v = v(vdd) * high(v(clk_data) + (v(clk_cal) - v(clk_data)) * high(v(cal) - 0.5 * v(vdd)) - 0.5 * v(vdd))
r1 s clk_s 100
c1 clk_s vss 100f
t1 s vss late vss z0=50 td=300p
r2 late vss 50
bl l vss v = v(vdd) * high(v(late) - 0.5 * v(vdd))
r3 l clk_late 100
c2 clk_late vss 50f
.ends

* sample and hold on the rising clock, current ports loaded by 1 kohm to vdd
.subckt slicer inp inn clk op on thp thn trp trn vdd vss
c1 inp vss 5f
c2 inn vss 5f
r1 thp vdd 1k
r2 thn vdd 1k
r3 trp vdd 1k
r4 trn vdd 1k
bx x vss v = v(inp) - v(inn) + v(thn) - v(thp) + v(trn) - v(trp)
s1 x held vss clk closed_low
c3 held vss 10f
bp p vss v = v(vdd) * high(v(clk) - 0.5 * v(vdd)) * high(20 * v(held))
bn n vss v = v(vdd) * high(v(clk) - 0.5 * v(vdd)) * high(-20 * v(held))
r5 p op 1k
c4 op vss 50f
r6 n on 1k
c5 on vss 50f
.ends

* dac currents flow continuously here, with 5 uA and 2 uA steps
.subckt thdac code0 code1 code2 code3 code4 sign clk nbias outp outn vdd vss
bcode code vss v = (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3) + 16 * v(code4)) / v(vdd)
bp outp vss i = 5u * v(code) * (1 - high(v(sign) - 0.5 * v(vdd)))
bn outn vss i = 5u * v(code) * high(v(sign) - 0.5 * v(vdd))
.ends

.subckt trimdac code0 code1 code2 code3 code4 code5 sign clk nbias outp outn vdd vss
bcode code vss v = (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3) + 16 * v(code4) + 32 * v(code5)) / v(vdd)
bp outp vss i = 2u * v(code) * (1 - high(v(sign) - 0.5 * v(vdd)))
bn outn vss i = 2u * v(code) * high(v(sign) - 0.5 * v(vdd))
.ends

* flags held low
.subckt pd op on clk_late cal track sel clr up dn lateup latedn vdd vss
c1 op vss 5f
c2 on vss 5f
r1 up vss 10k
r2 dn vss 10k
r3 lateup vss 10k
r4 latedn vss 10k
.ends

.subckt dfemux ap an bp bn sel selb yp yn vdd vss
bp p vss v = v(ap) + (v(bp) - v(ap)) * high(v(selb) - v(sel))
bn n vss v = v(an) + (v(bn) - v(an)) * high(v(selb) - v(sel))
r1 p yp 1k
c1 yp vss 20f
r2 n yn 1k
c2 yn vss 20f
.ends

.subckt srlatch s r q qb vdd vss
bq a vss v = v(vdd) * (1 - high(v(r) - 0.5 * v(vdd))) * (1 - high(v(qb) - 0.5 * v(vdd)))
r1 a q 1k
c1 q vss 20f
bqb b vss v = v(vdd) * (1 - high(v(s) - 0.5 * v(vdd))) * (1 - high(v(q) - 0.5 * v(vdd)))
r2 b qb 1k
c2 qb vss 20f
.ends

.subckt dff d clk q vdd vss
s1 d master vss clk closed_low
c1 master vss 5f
bm m vss v = v(vdd) * high(v(master) - 0.5 * v(vdd))
s2 m slave clk vss closed_high
c2 slave vss 5f
bq a vss v = v(vdd) * high(v(slave) - 0.5 * v(vdd))
r1 a q 2k
c3 q vss 20f
.ends

* johnson counter, held at zero while rst is high
.subckt clkdiv clk rst wclk vdd vss
bd1 d1 vss v = v(vdd) * (1 - high(v(q2) - 0.5 * v(vdd))) * (1 - high(v(rst) - 0.5 * v(vdd)))
x1 d1 clk q1 vdd vss dff
bd2 d2 vss v = v(q1) * (1 - high(v(rst) - 0.5 * v(vdd)))
x2 d2 clk q2 vdd vss dff
bw w vss v = v(vdd) * high(v(q2) - 0.5 * v(vdd))
r1 w wclk 100
c1 wclk vss 50f
.ends

* shift register outputs slowed by 100 ps so that the word register, loaded on the same
* clock edge, takes the values from before the shift
.subckt deser d_even d_odd clk_i clk_ib wclk word0 word1 word2 word3 word4 word5 word6 word7 vdd vss
xe0 d_even clk_i e0a vdd vss dff
re0 e0a e0 2k
ce0 e0 vss 50f
xe1 e0 clk_i e1a vdd vss dff
re1 e1a e1 2k
ce1 e1 vss 50f
xe2 e1 clk_i e2a vdd vss dff
re2 e2a e2 2k
ce2 e2 vss 50f
xe3 e2 clk_i e3a vdd vss dff
re3 e3a e3 2k
ce3 e3 vss 50f
xo0 d_odd clk_ib o0a vdd vss dff
ro0 o0a o0 2k
co0 o0 vss 50f
xo1 o0 clk_ib o1a vdd vss dff
ro1 o1a o1 2k
co1 o1 vss 50f
xo2 o1 clk_ib o2a vdd vss dff
ro2 o2a o2 2k
co2 o2 vss 50f
xo3 o2 clk_ib o3a vdd vss dff
ro3 o3a o3 2k
co3 o3 vss 50f
xw0 e3 wclk word0 vdd vss dff
xw1 o3 wclk word1 vdd vss dff
xw2 e2 wclk word2 vdd vss dff
xw3 o2 wclk word3 vdd vss dff
xw4 e1 wclk word4 vdd vss dff
xw5 o1 wclk word5 vdd vss dff
xw6 e0 wclk word6 vdd vss dff
xw7 o0 wclk word7 vdd vss dff
.ends

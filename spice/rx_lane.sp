* enatrim receiver lane

.subckt rx_lane padp padn ckp ckn ibias
+ pre cal qsel cph0 cph1 cph2 cph3 cph4 cph5 late0 late1 late2 late3 late4 late5 late6 boost0 boost1
+ th_evenp0 th_evenp1 th_evenp2 th_evenp3 th_evenp4 th_evenp_sign tr_evenp0 tr_evenp1 tr_evenp2 tr_evenp3 tr_evenp4 tr_evenp5 tr_evenp_sign
+ th_evenm0 th_evenm1 th_evenm2 th_evenm3 th_evenm4 th_evenm_sign tr_evenm0 tr_evenm1 tr_evenm2 tr_evenm3 tr_evenm4 tr_evenm5 tr_evenm_sign
+ th_oddp0 th_oddp1 th_oddp2 th_oddp3 th_oddp4 th_oddp_sign tr_oddp0 tr_oddp1 tr_oddp2 tr_oddp3 tr_oddp4 tr_oddp5 tr_oddp_sign
+ th_oddm0 th_oddm1 th_oddm2 th_oddm3 th_oddm4 th_oddm_sign tr_oddm0 tr_oddm1 tr_oddm2 tr_oddm3 tr_oddm4 tr_oddm5 tr_oddm_sign
+ track clr rst
+ word0 word1 word2 word3 word4 word5 word6 word7 wclk
+ up_evenp dn_evenp lateup_evenp latedn_evenp up_evenm dn_evenm lateup_evenm latedn_evenm
+ up_oddp dn_oddp lateup_oddp latedn_oddp up_oddm dn_oddm lateup_oddm latedn_oddm
+ vdd vss

* input
xesdp padp vdd vss rx_esd
xesdn padn vdd vss rx_esd
xterm padp padn vcm pre vdd vss rx_term
xbias ibias nbias_ctle nbias_dac vdd vss bias
xctle padp padn datap datan boost0 boost1 nbias_ctle vdd vss ctle

* clocks
xesdckp ckp vdd vss rx_esd
xesdckn ckn vdd vss rx_esd
xclkbuf ckp ckn qsel cph0 cph1 cph2 cph3 cph4 cph5 clk_i clk_ib clk_cal vdd vss clkbuf
xclkdiv clk_i rst wclk vdd vss clkdiv

* pd clear, a pulse of about 1 ns from each rising clr of the logic
xclrpulse clr clr_pulse vdd vss clrpulse

* dfe phases, each selected by the other's last decision
xeven datap datan clk_i clk_cal cal late0 late1 late2 late3 late4 late5 late6 q_odd qb_odd
+ th_evenp0 th_evenp1 th_evenp2 th_evenp3 th_evenp4 th_evenp_sign tr_evenp0 tr_evenp1 tr_evenp2 tr_evenp3 tr_evenp4 tr_evenp5 tr_evenp_sign
+ th_evenm0 th_evenm1 th_evenm2 th_evenm3 th_evenm4 th_evenm_sign tr_evenm0 tr_evenm1 tr_evenm2 tr_evenm3 tr_evenm4 tr_evenm5 tr_evenm_sign
+ track clr_pulse up_evenp dn_evenp lateup_evenp latedn_evenp up_evenm dn_evenm lateup_evenm latedn_evenm
+ q_even qb_even nbias_dac vdd vss dfe_phase
xodd datap datan clk_ib clk_cal cal late0 late1 late2 late3 late4 late5 late6 q_even qb_even
+ th_oddp0 th_oddp1 th_oddp2 th_oddp3 th_oddp4 th_oddp_sign tr_oddp0 tr_oddp1 tr_oddp2 tr_oddp3 tr_oddp4 tr_oddp5 tr_oddp_sign
+ th_oddm0 th_oddm1 th_oddm2 th_oddm3 th_oddm4 th_oddm_sign tr_oddm0 tr_oddm1 tr_oddm2 tr_oddm3 tr_oddm4 tr_oddm5 tr_oddm_sign
+ track clr_pulse up_oddp dn_oddp lateup_oddp latedn_oddp up_oddm dn_oddm lateup_oddm latedn_oddm
+ q_odd qb_odd nbias_dac vdd vss dfe_phase

* deserialiser
xdeser q_even q_odd clk_i clk_ib wclk word0 word1 word2 word3 word4 word5 word6 word7 vdd vss deser

* wire loads, 0.2 fF/um for metal 2 and 3 at minimum width with fringe, lengths from a
* 300 um by 200 um floorplan with the input at the left and the deserialiser at the right

* pads through termination to the ctle, 60 um of wide metal each
cwpadp padp vss 15f
cwpadn padn vss 15f
cwvcm vcm vss 10f

* ctle to both phases, 150 um each side
cwdatap datap vss 30f
cwdatan datan vss 30f

* bias lines, 200 um each
cwnctle nbias_ctle vss 40f
cwndac nbias_dac vss 40f

* clock pads to clkbuf, 80 um
cwckp ckp vss 16f
cwckn ckn vss 16f

* data clocks to a phase, the divider and the deserialiser, 250 um each
cwclki clk_i vss 50f
cwclkib clk_ib vss 50f

* calibration clock to both phases, 150 um
cwclkcal clk_cal vss 30f

* pd clear to both phases, 150 um
cwclr clr_pulse vss 30f

* decisions to the other phase's mux and the deserialiser, 150 um each
cwqeven q_even vss 30f
cwqbeven qb_even vss 20f
cwqodd q_odd vss 30f
cwqbodd qb_odd vss 20f

* word clock and word to the output edge, 50 um each
cwwclk wclk vss 10f
cwword0 word0 vss 10f
cwword1 word1 vss 10f
cwword2 word2 vss 10f
cwword3 word3 vss 10f
cwword4 word4 vss 10f
cwword5 word5 vss 10f
cwword6 word6 vss 10f
cwword7 word7 vss 10f

.ends rx_lane

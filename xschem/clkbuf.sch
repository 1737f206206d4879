v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=ckp}
C {ipin.sym} -600 40 0 0 {name=p2 lab=ckn}
C {ipin.sym} -600 80 0 0 {name=p3 lab=qsel}
C {ipin.sym} -600 120 0 0 {name=p4 lab=cph0}
C {ipin.sym} -600 160 0 0 {name=p5 lab=cph1}
C {ipin.sym} -600 200 0 0 {name=p6 lab=cph2}
C {ipin.sym} -600 240 0 0 {name=p7 lab=cph3}
C {ipin.sym} -600 280 0 0 {name=p8 lab=cph4}
C {ipin.sym} -600 320 0 0 {name=p9 lab=cph5}
C {opin.sym} -600 360 0 0 {name=p10 lab=clk_i}
C {opin.sym} -600 400 0 0 {name=p11 lab=clk_ib}
C {opin.sym} -600 440 0 0 {name=p12 lab=clk_cal}
C {iopin.sym} -600 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -600 520 0 0 {name=p14 lab=vss}
T {input filter, two poles near 1 ghz with the polyphase load, so the rc-cr stage sees mostly the fundamental} 0 -140 0 0 0.25 0.25 {}
T {800 ohm, pad sees c1 behind it} 20 40 0 0 0.15 0.15 {}
T {400 ff, first pole} 220 40 0 0 0.15 0.15 {}
T {1 kohm, second pole} 420 40 0 0 0.15 0.15 {}
T {100 ff, second pole} 620 40 0 0 0.15 0.15 {}
T {500 ff ac coupling, 30 mhz corner with r3} 820 40 0 0 0.15 0.15 {}
T {10 kohm, biases ap at the limiter trip point} 1020 40 0 0 0.15 0.15 {}
T {rc branch, 10 kohm x 26 ff = 1/(2 pi 625 mhz), sets ap 45 deg after ip} 1220 40 0 0 0.15 0.15 {}
T {26 ff, rc branch corner at 625 mhz with r4} 1420 40 0 0 0.15 0.15 {}
T {cr branch, 52 ff, twice c4 so the differential stage gates take less of the ip swing} 1620 40 0 0 0.15 0.15 {}
T {7 kohm, keeps ip and in at vt, with c5 and the stage gates puts ip where the 10 kohm and 26 ff branch had it} 1820 40 0 0 0.15 0.15 {}
T {as r1} 20 340 0 0 0.15 0.15 {}
T {as c1} 220 340 0 0 0.15 0.15 {}
T {as r2} 420 340 0 0 0.15 0.15 {}
T {as c2} 620 340 0 0 0.15 0.15 {}
T {as c3} 820 340 0 0 0.15 0.15 {}
T {as r3} 1020 340 0 0 0.15 0.15 {}
T {as r4} 1220 340 0 0 0.15 0.15 {}
T {as c4} 1420 340 0 0 0.15 0.15 {}
T {as c5} 1620 340 0 0 0.15 0.15 {}
T {as r5} 1820 340 0 0 0.15 0.15 {}
T {trip point reference} 2100 -10 0 0 0.25 0.25 {}
T {replica of the 45 deg limiter stage, about 10 uA} 2150 130 0 0 0.15 0.15 {}
T {220 ff, holds vt against common-mode kicks} 2520 190 0 0 0.15 0.15 {}
T {0 deg drivers} 0 520 0 0 0.25 0.25 {}
T {n 2.1u balances the chain duty cycle behind the differential stage} 450 680 0 0 0.15 0.15 {}
T {predriver, fanout 3 into m11 m12} 1250 680 0 0 0.15 0.15 {}
T {150 ff in about 55 ps at typical} 1650 680 0 0 0.15 0.15 {}
T {as m5 m6} 450 1080 0 0 0.15 0.15 {}
T {as m9 m10} 1250 1080 0 0 0.15 0.15 {}
T {as m11 m12} 1650 1080 0 0 0.15 0.15 {}
T {qsel mux, c2p at qsel=0} 0 2120 0 0 0.25 0.25 {}
T {static select, small} 50 2280 0 0 0.15 0.15 {}
T {transmission gate, one stage less than a nand mux} 570 2280 0 0 0.15 0.15 {}
T {as m33 m34} 970 2280 0 0 0.15 0.15 {}
T {clk_cal driver} 0 3820 0 0 0.25 0.25 {}
T {fanout 4 into m61 m62} 50 3980 0 0 0.15 0.15 {}
T {100 ff of clkmux cal inputs in about 50 ps} 450 3980 0 0 0.15 0.15 {}
T {differential stage, each output from both inputs} 0 4160 0 0 0.25 0.25 {}
T {two self-biased complementary amplifiers: the output inverter takes one input and the bias inverter the other, whose output sets both tails} 0 4200 0 0 0.2 0.2 {}
T {output inverter, 0.6 and 0.45 um2 gates, sized for mismatch against the ip slope} 50 4560 0 0 0.15 0.15 {}
T {bias inverter, equal to m63 m64 so both inputs see the same load} 450 4560 0 0 0.15 0.15 {}
T {tails, wide so the input devices set the gain} 850 4300 0 0 0.15 0.15 {}
T {as m63 to m68 with ip and in swapped} 50 5060 0 0 0.15 0.15 {}
T {cross-coupled inverters at the predriver outputs} 0 5400 0 0 0.25 0.25 {}
T {quarter of m9 m10, ties each clk_i edge to the opposite clk_ib edge, which narrows the duty cycle spread from mismatch by about a third for about 10 ps of delay} 50 5740 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=2.83e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l lab=ckp}
C {lab_pin.sym} 0 30 0 0 {name=l lab=n1p}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l lab=n1p}
C {lab_pin.sym} 200 30 0 0 {name=l lab=vss}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l lab=n1p}
C {lab_pin.sym} 400 30 0 0 {name=l lab=n2p}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l lab=n2p}
C {lab_pin.sym} 600 30 0 0 {name=l lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l lab=n2p}
C {lab_pin.sym} 800 30 0 0 {name=l lab=ap}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R3 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l lab=ap}
C {lab_pin.sym} 1000 30 0 0 {name=l lab=vt}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R4 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l lab=ap}
C {lab_pin.sym} 1200 30 0 0 {name=l lab=qp}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C4 model=cap_cmim w=4.1e-6 l=4.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l lab=qp}
C {lab_pin.sym} 1400 30 0 0 {name=l lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C5 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l lab=ap}
C {lab_pin.sym} 1600 30 0 0 {name=l lab=ip}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R5 w=0.5e-6 l=13.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l lab=ip}
C {lab_pin.sym} 1800 30 0 0 {name=l lab=vt}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R6 w=1e-6 l=2.83e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l lab=ckn}
C {lab_pin.sym} 0 330 0 0 {name=l lab=n1n}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=C6 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l lab=n1n}
C {lab_pin.sym} 200 330 0 0 {name=l lab=vss}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R7 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l lab=n1n}
C {lab_pin.sym} 400 330 0 0 {name=l lab=n2n}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C7 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l lab=n2n}
C {lab_pin.sym} 600 330 0 0 {name=l lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C8 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l lab=n2n}
C {lab_pin.sym} 800 330 0 0 {name=l lab=an}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R8 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l lab=an}
C {lab_pin.sym} 1000 330 0 0 {name=l lab=vt}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R9 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l lab=an}
C {lab_pin.sym} 1200 330 0 0 {name=l lab=qn}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=C9 model=cap_cmim w=4.1e-6 l=4.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l lab=qn}
C {lab_pin.sym} 1400 330 0 0 {name=l lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=C10 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l lab=an}
C {lab_pin.sym} 1600 330 0 0 {name=l lab=in}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=R10 w=0.5e-6 l=13.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 270 0 0 {name=l lab=in}
C {lab_pin.sym} 1800 330 0 0 {name=l lab=vt}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 90 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 210 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 90 0 0 {name=l lab=vt}
C {lab_pin.sym} 2080 210 0 0 {name=l lab=vt}
C {lab_pin.sym} 2120 60 0 1 {name=l lab=vdd}
C {lab_pin.sym} 2120 90 0 1 {name=l lab=vdd}
C {lab_pin.sym} 2120 120 0 1 {name=l lab=vt}
C {lab_pin.sym} 2120 180 0 1 {name=l lab=vt}
C {lab_pin.sym} 2120 210 0 1 {name=l lab=vss}
C {lab_pin.sym} 2120 240 0 1 {name=l lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2500 150 0 0 {name=C11 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 120 0 0 {name=l lab=vt}
C {lab_pin.sym} 2500 180 0 0 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 640 0 0 {name=M5 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 760 0 0 {name=M6 l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 640 0 0 {name=l lab=i1p}
C {lab_pin.sym} 380 760 0 0 {name=l lab=i1p}
C {lab_pin.sym} 420 610 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 640 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 670 0 1 {name=l lab=i2p}
C {lab_pin.sym} 420 730 0 1 {name=l lab=i2p}
C {lab_pin.sym} 420 760 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 790 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=M9 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 760 0 0 {name=M10 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 640 0 0 {name=l lab=i2p}
C {lab_pin.sym} 1180 760 0 0 {name=l lab=i2p}
C {lab_pin.sym} 1220 610 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1220 640 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1220 670 0 1 {name=l lab=i3p}
C {lab_pin.sym} 1220 730 0 1 {name=l lab=i3p}
C {lab_pin.sym} 1220 760 0 1 {name=l lab=vss}
C {lab_pin.sym} 1220 790 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 640 0 0 {name=M11 l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 760 0 0 {name=M12 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 640 0 0 {name=l lab=i3p}
C {lab_pin.sym} 1580 760 0 0 {name=l lab=i3p}
C {lab_pin.sym} 1620 610 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1620 640 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1620 670 0 1 {name=l lab=clk_i}
C {lab_pin.sym} 1620 730 0 1 {name=l lab=clk_i}
C {lab_pin.sym} 1620 760 0 1 {name=l lab=vss}
C {lab_pin.sym} 1620 790 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1040 0 0 {name=M15 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1160 0 0 {name=M16 l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1040 0 0 {name=l lab=i1n}
C {lab_pin.sym} 380 1160 0 0 {name=l lab=i1n}
C {lab_pin.sym} 420 1010 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 1040 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 1070 0 1 {name=l lab=i2n}
C {lab_pin.sym} 420 1130 0 1 {name=l lab=i2n}
C {lab_pin.sym} 420 1160 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 1190 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1040 0 0 {name=M19 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1160 0 0 {name=M20 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1040 0 0 {name=l lab=i2n}
C {lab_pin.sym} 1180 1160 0 0 {name=l lab=i2n}
C {lab_pin.sym} 1220 1010 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1220 1040 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1220 1070 0 1 {name=l lab=i3n}
C {lab_pin.sym} 1220 1130 0 1 {name=l lab=i3n}
C {lab_pin.sym} 1220 1160 0 1 {name=l lab=vss}
C {lab_pin.sym} 1220 1190 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=M21 l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1160 0 0 {name=M22 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1040 0 0 {name=l lab=i3n}
C {lab_pin.sym} 1580 1160 0 0 {name=l lab=i3n}
C {lab_pin.sym} 1620 1010 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1620 1040 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1620 1070 0 1 {name=l lab=clk_ib}
C {lab_pin.sym} 1620 1130 0 1 {name=l lab=clk_ib}
C {lab_pin.sym} 1620 1160 0 1 {name=l lab=vss}
C {lab_pin.sym} 1620 1190 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2240 0 0 {name=l lab=qsel}
C {lab_pin.sym} 20 2210 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 2240 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 2270 0 1 {name=l lab=qselb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2360 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2360 0 0 {name=l lab=qsel}
C {lab_pin.sym} 20 2330 0 1 {name=l lab=qselb}
C {lab_pin.sym} 20 2360 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 2390 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2240 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2240 0 0 {name=l lab=qselb}
C {lab_pin.sym} 420 2210 0 1 {name=l lab=c2p}
C {lab_pin.sym} 420 2240 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 2270 0 1 {name=l lab=d0}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2240 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2240 0 0 {name=l lab=qsel}
C {lab_pin.sym} 540 2210 0 1 {name=l lab=d0}
C {lab_pin.sym} 540 2240 0 1 {name=l lab=vdd}
C {lab_pin.sym} 540 2270 0 1 {name=l lab=c2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2240 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2240 0 0 {name=l lab=qsel}
C {lab_pin.sym} 820 2210 0 1 {name=l lab=c2n}
C {lab_pin.sym} 820 2240 0 1 {name=l lab=vss}
C {lab_pin.sym} 820 2270 0 1 {name=l lab=d0}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 2240 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2240 0 0 {name=l lab=qselb}
C {lab_pin.sym} 940 2210 0 1 {name=l lab=d0}
C {lab_pin.sym} 940 2240 0 1 {name=l lab=vdd}
C {lab_pin.sym} 940 2270 0 1 {name=l lab=c2n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3940 0 0 {name=M59 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3940 0 0 {name=l lab=d0}
C {lab_pin.sym} 20 3910 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 3940 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 3970 0 1 {name=l lab=b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4060 0 0 {name=M60 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4060 0 0 {name=l lab=d0}
C {lab_pin.sym} 20 4030 0 1 {name=l lab=b1}
C {lab_pin.sym} 20 4060 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 4090 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3940 0 0 {name=M61 l=0.13u w=12.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3940 0 0 {name=l lab=b1}
C {lab_pin.sym} 420 3910 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 3940 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 3970 0 1 {name=l lab=clk_cal}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4060 0 0 {name=M62 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 4060 0 0 {name=l lab=b1}
C {lab_pin.sym} 420 4030 0 1 {name=l lab=clk_cal}
C {lab_pin.sym} 420 4060 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 4090 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4400 0 0 {name=M63 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 4400 0 0 {name=l lab=ip}
C {lab_pin.sym} 20 4370 0 1 {name=l lab=spa}
C {lab_pin.sym} 20 4400 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 4430 0 1 {name=l lab=i1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4520 0 0 {name=M64 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4520 0 0 {name=l lab=ip}
C {lab_pin.sym} 20 4490 0 1 {name=l lab=i1p}
C {lab_pin.sym} 20 4520 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 4550 0 1 {name=l lab=sna}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4400 0 0 {name=M65 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 4400 0 0 {name=l lab=in}
C {lab_pin.sym} 420 4370 0 1 {name=l lab=spa}
C {lab_pin.sym} 420 4400 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 4430 0 1 {name=l lab=ba}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4520 0 0 {name=M66 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 4520 0 0 {name=l lab=in}
C {lab_pin.sym} 420 4490 0 1 {name=l lab=ba}
C {lab_pin.sym} 420 4520 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 4550 0 1 {name=l lab=sna}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4260 0 0 {name=M67 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 4260 0 0 {name=l lab=ba}
C {lab_pin.sym} 820 4230 0 1 {name=l lab=vdd}
C {lab_pin.sym} 820 4260 0 1 {name=l lab=vdd}
C {lab_pin.sym} 820 4290 0 1 {name=l lab=spa}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4660 0 0 {name=M68 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 4660 0 0 {name=l lab=ba}
C {lab_pin.sym} 820 4630 0 1 {name=l lab=sna}
C {lab_pin.sym} 820 4660 0 1 {name=l lab=vss}
C {lab_pin.sym} 820 4690 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4900 0 0 {name=M69 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 4900 0 0 {name=l lab=in}
C {lab_pin.sym} 20 4870 0 1 {name=l lab=spb}
C {lab_pin.sym} 20 4900 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 4930 0 1 {name=l lab=i1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5020 0 0 {name=M70 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 5020 0 0 {name=l lab=in}
C {lab_pin.sym} 20 4990 0 1 {name=l lab=i1n}
C {lab_pin.sym} 20 5020 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 5050 0 1 {name=l lab=snb}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4900 0 0 {name=M71 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 4900 0 0 {name=l lab=ip}
C {lab_pin.sym} 420 4870 0 1 {name=l lab=spb}
C {lab_pin.sym} 420 4900 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 4930 0 1 {name=l lab=bb}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5020 0 0 {name=M72 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 5020 0 0 {name=l lab=ip}
C {lab_pin.sym} 420 4990 0 1 {name=l lab=bb}
C {lab_pin.sym} 420 5020 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 5050 0 1 {name=l lab=snb}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4760 0 0 {name=M73 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 4760 0 0 {name=l lab=bb}
C {lab_pin.sym} 820 4730 0 1 {name=l lab=vdd}
C {lab_pin.sym} 820 4760 0 1 {name=l lab=vdd}
C {lab_pin.sym} 820 4790 0 1 {name=l lab=spb}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 5160 0 0 {name=M74 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 5160 0 0 {name=l lab=bb}
C {lab_pin.sym} 820 5130 0 1 {name=l lab=snb}
C {lab_pin.sym} 820 5160 0 1 {name=l lab=vss}
C {lab_pin.sym} 820 5190 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5540 0 0 {name=M123 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 5540 0 0 {name=l lab=i3p}
C {lab_pin.sym} 20 5510 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 5540 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 5570 0 1 {name=l lab=i3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5660 0 0 {name=M124 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 5660 0 0 {name=l lab=i3p}
C {lab_pin.sym} 20 5630 0 1 {name=l lab=i3n}
C {lab_pin.sym} 20 5660 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 5690 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 5540 0 0 {name=M125 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 5540 0 0 {name=l lab=i3n}
C {lab_pin.sym} 420 5510 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 5540 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 5570 0 1 {name=l lab=i3p}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5660 0 0 {name=M126 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 5660 0 0 {name=l lab=i3n}
C {lab_pin.sym} 420 5630 0 1 {name=l lab=i3p}
C {lab_pin.sym} 420 5660 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 5690 0 1 {name=l lab=vss}
T {phase interpolator bias} 0 5840 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 6000 0 0 {name=R20 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 5970 0 0 {name=l lab=vdd}
C {lab_pin.sym} 0 6030 0 0 {name=l lab=nb}
T {about 54 kohm, 13 ua into m140} 20 6040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 6000 0 0 {name=M140 l=0.5u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 6000 0 0 {name=l lab=nb}
C {lab_pin.sym} 420 5970 0 1 {name=l lab=nb}
C {lab_pin.sym} 420 6000 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 6030 0 1 {name=l lab=vss}
T {reference, 16 units, low impedance against the tail kicks} 450 6040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 6000 0 0 {name=C30 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 5970 0 0 {name=l lab=nb}
C {lab_pin.sym} 800 6030 0 0 {name=l lab=vss}
T {holds nb against the switch kicks} 820 6040 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1200 6000 0 0 {name=R21 w=0.5e-6 l=22e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 5970 0 0 {name=l lab=vdd}
C {lab_pin.sym} 1200 6030 0 0 {name=l lab=vb}
T {60 kohm} 1220 6040 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1600 6000 0 0 {name=R22 w=0.5e-6 l=51.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 5970 0 0 {name=l lab=vb}
C {lab_pin.sym} 1600 6030 0 0 {name=l lab=vss}
T {140 kohm, vb about 0.7 vdd for tail headroom} 1620 6040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 6000 0 0 {name=C31 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 5970 0 0 {name=l lab=vb}
C {lab_pin.sym} 2000 6030 0 0 {name=l lab=vss}
T {input coupling, pair gates at vb} 0 6240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 6400 0 0 {name=C32 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 6370 0 0 {name=l lab=ip}
C {lab_pin.sym} 0 6430 0 0 {name=l lab=gip}
T {about 13 ff, little load on the polyphase nodes} 20 6440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 6400 0 0 {name=R23 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 6370 0 0 {name=l lab=gip}
C {lab_pin.sym} 400 6430 0 0 {name=l lab=vb}
T {100 kohm, high-pass near 100 mhz, the same lead for every pair} 420 6440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 6400 0 0 {name=C33 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 6370 0 0 {name=l lab=in}
C {lab_pin.sym} 800 6430 0 0 {name=l lab=gin}
T {as c32} 820 6440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1200 6400 0 0 {name=R24 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 6370 0 0 {name=l lab=gin}
C {lab_pin.sym} 1200 6430 0 0 {name=l lab=vb}
T {as r23} 1220 6440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 6400 0 0 {name=C34 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 6370 0 0 {name=l lab=qp}
C {lab_pin.sym} 1600 6430 0 0 {name=l lab=gqp}
T {as c32} 1620 6440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2000 6400 0 0 {name=R25 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 6370 0 0 {name=l lab=gqp}
C {lab_pin.sym} 2000 6430 0 0 {name=l lab=vb}
T {as r23} 2020 6440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2400 6400 0 0 {name=C35 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 6370 0 0 {name=l lab=qn}
C {lab_pin.sym} 2400 6430 0 0 {name=l lab=gqn}
T {as c32} 2420 6440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2800 6400 0 0 {name=R26 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 6370 0 0 {name=l lab=gqn}
C {lab_pin.sym} 2800 6430 0 0 {name=l lab=vb}
T {as r23} 2820 6440 0 0 0.15 0.15 {}
T {phase interpolator, ip weighted 63 - 2 cph through the steering dac against a fixed qp weight} 0 6640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6800 0 0 {name=M141 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 6800 0 0 {name=l lab=gip}
C {lab_pin.sym} 20 6770 0 1 {name=l lab=outn}
C {lab_pin.sym} 20 6800 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 6830 0 1 {name=l lab=ta}
T {ip pair, tail ta} 50 6840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 6800 0 0 {name=M142 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 6800 0 0 {name=l lab=gin}
C {lab_pin.sym} 420 6770 0 1 {name=l lab=outp}
C {lab_pin.sym} 420 6800 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 6830 0 1 {name=l lab=ta}
T {as m141} 450 6840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 6800 0 0 {name=M143 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 6800 0 0 {name=l lab=gin}
C {lab_pin.sym} 820 6770 0 1 {name=l lab=outn}
C {lab_pin.sym} 820 6800 0 1 {name=l lab=vss}
C {lab_pin.sym} 820 6830 0 1 {name=l lab=tb}
T {in pair, tail tb} 850 6840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 6800 0 0 {name=M144 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 6800 0 0 {name=l lab=gip}
C {lab_pin.sym} 1220 6770 0 1 {name=l lab=outp}
C {lab_pin.sym} 1220 6800 0 1 {name=l lab=vss}
C {lab_pin.sym} 1220 6830 0 1 {name=l lab=tb}
T {as m141} 1250 6840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 6800 0 0 {name=M145 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 6800 0 0 {name=l lab=gqp}
C {lab_pin.sym} 1620 6770 0 1 {name=l lab=outn}
C {lab_pin.sym} 1620 6800 0 1 {name=l lab=vss}
C {lab_pin.sym} 1620 6830 0 1 {name=l lab=tq}
T {qp pair, tail tq} 1650 6840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 6800 0 0 {name=M146 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 6800 0 0 {name=l lab=gqn}
C {lab_pin.sym} 2020 6770 0 1 {name=l lab=outp}
C {lab_pin.sym} 2020 6800 0 1 {name=l lab=vss}
C {lab_pin.sym} 2020 6830 0 1 {name=l lab=tq}
T {as m145} 2050 6840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 6800 0 0 {name=R27 w=0.5e-6 l=11.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 6770 0 0 {name=l lab=vdd}
C {lab_pin.sym} 2400 6830 0 0 {name=l lab=outp}
T {6 kohm, about 0.3 v of swing at 100 ua} 2420 6840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2800 6800 0 0 {name=R28 w=0.5e-6 l=11.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 6770 0 0 {name=l lab=vdd}
C {lab_pin.sym} 2800 6830 0 0 {name=l lab=outn}
T {as r27} 2820 6840 0 0 0.15 0.15 {}
T {steering dac, 63 units of about 0.8 ua, each cph bit moves its units from ta to tb} 0 7040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7200 0 0 {name=M147 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 7200 0 0 {name=l lab=nb}
C {lab_pin.sym} 20 7170 0 1 {name=l lab=u0}
C {lab_pin.sym} 20 7200 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 7230 0 1 {name=l lab=vss}
T {unit source, 0.5 um long for matching} 50 7240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7400 0 0 {name=M148 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 7400 0 0 {name=l lab=cph0b}
C {lab_pin.sym} 20 7370 0 1 {name=l lab=ta}
C {lab_pin.sym} 20 7400 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 7430 0 1 {name=l lab=u0}
T {to the ip pair at cph low} 50 7440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 7400 0 0 {name=M149 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 7400 0 0 {name=l lab=cph0}
C {lab_pin.sym} 420 7370 0 1 {name=l lab=tb}
C {lab_pin.sym} 420 7400 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 7430 0 1 {name=l lab=u0}
T {to the in pair} 450 7440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 7600 0 0 {name=M150 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 7600 0 0 {name=l lab=cph0}
C {lab_pin.sym} 20 7570 0 1 {name=l lab=cph0b}
C {lab_pin.sym} 20 7600 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 7630 0 1 {name=l lab=vdd}
T {static complement} 50 7640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 7600 0 0 {name=M151 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 7600 0 0 {name=l lab=cph0}
C {lab_pin.sym} 420 7570 0 1 {name=l lab=cph0b}
C {lab_pin.sym} 420 7600 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 7630 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 7200 0 0 {name=M152 l=0.5u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 7200 0 0 {name=l lab=nb}
C {lab_pin.sym} 820 7170 0 1 {name=l lab=u1}
C {lab_pin.sym} 820 7200 0 1 {name=l lab=vss}
C {lab_pin.sym} 820 7230 0 1 {name=l lab=vss}
T {2 units} 850 7240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 7400 0 0 {name=M153 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 7400 0 0 {name=l lab=cph1b}
C {lab_pin.sym} 820 7370 0 1 {name=l lab=ta}
C {lab_pin.sym} 820 7400 0 1 {name=l lab=vss}
C {lab_pin.sym} 820 7430 0 1 {name=l lab=u1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 7400 0 0 {name=M154 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 7400 0 0 {name=l lab=cph1}
C {lab_pin.sym} 1220 7370 0 1 {name=l lab=tb}
C {lab_pin.sym} 1220 7400 0 1 {name=l lab=vss}
C {lab_pin.sym} 1220 7430 0 1 {name=l lab=u1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 7600 0 0 {name=M155 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 7600 0 0 {name=l lab=cph1}
C {lab_pin.sym} 820 7570 0 1 {name=l lab=cph1b}
C {lab_pin.sym} 820 7600 0 1 {name=l lab=vdd}
C {lab_pin.sym} 820 7630 0 1 {name=l lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 7600 0 0 {name=M156 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 7600 0 0 {name=l lab=cph1}
C {lab_pin.sym} 1220 7570 0 1 {name=l lab=cph1b}
C {lab_pin.sym} 1220 7600 0 1 {name=l lab=vss}
C {lab_pin.sym} 1220 7630 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 7200 0 0 {name=M157 l=0.5u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 7200 0 0 {name=l lab=nb}
C {lab_pin.sym} 1620 7170 0 1 {name=l lab=u2}
C {lab_pin.sym} 1620 7200 0 1 {name=l lab=vss}
C {lab_pin.sym} 1620 7230 0 1 {name=l lab=vss}
T {4 units} 1650 7240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 7400 0 0 {name=M158 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 7400 0 0 {name=l lab=cph2b}
C {lab_pin.sym} 1620 7370 0 1 {name=l lab=ta}
C {lab_pin.sym} 1620 7400 0 1 {name=l lab=vss}
C {lab_pin.sym} 1620 7430 0 1 {name=l lab=u2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 7400 0 0 {name=M159 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 7400 0 0 {name=l lab=cph2}
C {lab_pin.sym} 2020 7370 0 1 {name=l lab=tb}
C {lab_pin.sym} 2020 7400 0 1 {name=l lab=vss}
C {lab_pin.sym} 2020 7430 0 1 {name=l lab=u2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 7600 0 0 {name=M160 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 7600 0 0 {name=l lab=cph2}
C {lab_pin.sym} 1620 7570 0 1 {name=l lab=cph2b}
C {lab_pin.sym} 1620 7600 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1620 7630 0 1 {name=l lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 7600 0 0 {name=M161 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 7600 0 0 {name=l lab=cph2}
C {lab_pin.sym} 2020 7570 0 1 {name=l lab=cph2b}
C {lab_pin.sym} 2020 7600 0 1 {name=l lab=vss}
C {lab_pin.sym} 2020 7630 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 7200 0 0 {name=M162 l=0.5u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 7200 0 0 {name=l lab=nb}
C {lab_pin.sym} 2420 7170 0 1 {name=l lab=u3}
C {lab_pin.sym} 2420 7200 0 1 {name=l lab=vss}
C {lab_pin.sym} 2420 7230 0 1 {name=l lab=vss}
T {8 units} 2450 7240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 7400 0 0 {name=M163 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 7400 0 0 {name=l lab=cph3b}
C {lab_pin.sym} 2420 7370 0 1 {name=l lab=ta}
C {lab_pin.sym} 2420 7400 0 1 {name=l lab=vss}
C {lab_pin.sym} 2420 7430 0 1 {name=l lab=u3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 7400 0 0 {name=M164 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 7400 0 0 {name=l lab=cph3}
C {lab_pin.sym} 2820 7370 0 1 {name=l lab=tb}
C {lab_pin.sym} 2820 7400 0 1 {name=l lab=vss}
C {lab_pin.sym} 2820 7430 0 1 {name=l lab=u3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 7600 0 0 {name=M165 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 7600 0 0 {name=l lab=cph3}
C {lab_pin.sym} 2420 7570 0 1 {name=l lab=cph3b}
C {lab_pin.sym} 2420 7600 0 1 {name=l lab=vdd}
C {lab_pin.sym} 2420 7630 0 1 {name=l lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 7600 0 0 {name=M166 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 7600 0 0 {name=l lab=cph3}
C {lab_pin.sym} 2820 7570 0 1 {name=l lab=cph3b}
C {lab_pin.sym} 2820 7600 0 1 {name=l lab=vss}
C {lab_pin.sym} 2820 7630 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 7200 0 0 {name=M167 l=0.5u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 7200 0 0 {name=l lab=nb}
C {lab_pin.sym} 3220 7170 0 1 {name=l lab=u4}
C {lab_pin.sym} 3220 7200 0 1 {name=l lab=vss}
C {lab_pin.sym} 3220 7230 0 1 {name=l lab=vss}
T {16 units} 3250 7240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 7400 0 0 {name=M168 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 7400 0 0 {name=l lab=cph4b}
C {lab_pin.sym} 3220 7370 0 1 {name=l lab=ta}
C {lab_pin.sym} 3220 7400 0 1 {name=l lab=vss}
C {lab_pin.sym} 3220 7430 0 1 {name=l lab=u4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 7400 0 0 {name=M169 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 7400 0 0 {name=l lab=cph4}
C {lab_pin.sym} 3620 7370 0 1 {name=l lab=tb}
C {lab_pin.sym} 3620 7400 0 1 {name=l lab=vss}
C {lab_pin.sym} 3620 7430 0 1 {name=l lab=u4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 7600 0 0 {name=M170 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 7600 0 0 {name=l lab=cph4}
C {lab_pin.sym} 3220 7570 0 1 {name=l lab=cph4b}
C {lab_pin.sym} 3220 7600 0 1 {name=l lab=vdd}
C {lab_pin.sym} 3220 7630 0 1 {name=l lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 7600 0 0 {name=M171 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 7600 0 0 {name=l lab=cph4}
C {lab_pin.sym} 3620 7570 0 1 {name=l lab=cph4b}
C {lab_pin.sym} 3620 7600 0 1 {name=l lab=vss}
C {lab_pin.sym} 3620 7630 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 7200 0 0 {name=M172 l=0.5u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 7200 0 0 {name=l lab=nb}
C {lab_pin.sym} 4020 7170 0 1 {name=l lab=u5}
C {lab_pin.sym} 4020 7200 0 1 {name=l lab=vss}
C {lab_pin.sym} 4020 7230 0 1 {name=l lab=vss}
T {32 units} 4050 7240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 7400 0 0 {name=M173 l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 7400 0 0 {name=l lab=cph5b}
C {lab_pin.sym} 4020 7370 0 1 {name=l lab=ta}
C {lab_pin.sym} 4020 7400 0 1 {name=l lab=vss}
C {lab_pin.sym} 4020 7430 0 1 {name=l lab=u5}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 7400 0 0 {name=M174 l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 7400 0 0 {name=l lab=cph5}
C {lab_pin.sym} 4420 7370 0 1 {name=l lab=tb}
C {lab_pin.sym} 4420 7400 0 1 {name=l lab=vss}
C {lab_pin.sym} 4420 7430 0 1 {name=l lab=u5}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 7600 0 0 {name=M175 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 7600 0 0 {name=l lab=cph5}
C {lab_pin.sym} 4020 7570 0 1 {name=l lab=cph5b}
C {lab_pin.sym} 4020 7600 0 1 {name=l lab=vdd}
C {lab_pin.sym} 4020 7630 0 1 {name=l lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 7600 0 0 {name=M176 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 7600 0 0 {name=l lab=cph5}
C {lab_pin.sym} 4420 7570 0 1 {name=l lab=cph5b}
C {lab_pin.sym} 4420 7600 0 1 {name=l lab=vss}
C {lab_pin.sym} 4420 7630 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7900 0 0 {name=M177 l=0.5u w=0.5u ng=1 m=56 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 7900 0 0 {name=l lab=nb}
C {lab_pin.sym} 20 7870 0 1 {name=l lab=tq}
C {lab_pin.sym} 20 7900 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 7930 0 1 {name=l lab=vss}
T {fixed qp weight, 56 units, trades the range against the middle step} 50 7940 0 0 0.15 0.15 {}
T {output coupling and limiter, as the 0 deg front end} 0 8040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 8200 0 0 {name=C36 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 8170 0 0 {name=l lab=outp}
C {lab_pin.sym} 0 8230 0 0 {name=l lab=xp}
T {as c5} 20 8240 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 8200 0 0 {name=R29 w=0.5e-6 l=14.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 8170 0 0 {name=l lab=xp}
C {lab_pin.sym} 400 8230 0 0 {name=l lab=vt}
T {40 kohm to vt, about 8 degrees of lead at 625 mhz} 420 8240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 8200 0 0 {name=C37 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 8170 0 0 {name=l lab=outn}
C {lab_pin.sym} 800 8230 0 0 {name=l lab=xn}
T {as c36} 820 8240 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1200 8200 0 0 {name=R30 w=0.5e-6 l=14.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 8170 0 0 {name=l lab=xn}
C {lab_pin.sym} 1200 8230 0 0 {name=l lab=vt}
T {as r29} 1220 8240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 8600 0 0 {name=M178 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 8600 0 0 {name=l lab=xp}
C {lab_pin.sym} 20 8570 0 1 {name=l lab=c1p}
C {lab_pin.sym} 20 8600 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 8630 0 1 {name=l lab=spc}
T {as m63, a half-size copy stopped clk_cal at slow} 50 8640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 8720 0 0 {name=M179 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 8720 0 0 {name=l lab=xp}
C {lab_pin.sym} 20 8690 0 1 {name=l lab=c1p}
C {lab_pin.sym} 20 8720 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 8750 0 1 {name=l lab=snc}
T {as m64} 50 8760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 8600 0 0 {name=M180 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 8600 0 0 {name=l lab=xn}
C {lab_pin.sym} 420 8570 0 1 {name=l lab=ca}
C {lab_pin.sym} 420 8600 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 8630 0 1 {name=l lab=spc}
T {as m65} 450 8640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 8720 0 0 {name=M181 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 8720 0 0 {name=l lab=xn}
C {lab_pin.sym} 420 8690 0 1 {name=l lab=ca}
C {lab_pin.sym} 420 8720 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 8750 0 1 {name=l lab=snc}
T {as m66} 450 8760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 8600 0 0 {name=M182 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 8600 0 0 {name=l lab=ca}
C {lab_pin.sym} 820 8570 0 1 {name=l lab=spc}
C {lab_pin.sym} 820 8600 0 1 {name=l lab=vdd}
C {lab_pin.sym} 820 8630 0 1 {name=l lab=vdd}
T {as m67} 850 8640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 8720 0 0 {name=M183 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 8720 0 0 {name=l lab=ca}
C {lab_pin.sym} 820 8690 0 1 {name=l lab=snc}
C {lab_pin.sym} 820 8720 0 1 {name=l lab=vss}
C {lab_pin.sym} 820 8750 0 1 {name=l lab=vss}
T {as m68} 850 8760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 8600 0 0 {name=M184 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 8600 0 0 {name=l lab=xn}
C {lab_pin.sym} 1220 8570 0 1 {name=l lab=c1n}
C {lab_pin.sym} 1220 8600 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1220 8630 0 1 {name=l lab=spd}
T {as m69} 1250 8640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 8720 0 0 {name=M185 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 8720 0 0 {name=l lab=xn}
C {lab_pin.sym} 1220 8690 0 1 {name=l lab=c1n}
C {lab_pin.sym} 1220 8720 0 1 {name=l lab=vss}
C {lab_pin.sym} 1220 8750 0 1 {name=l lab=snd}
T {as m70} 1250 8760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 8600 0 0 {name=M186 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 8600 0 0 {name=l lab=xp}
C {lab_pin.sym} 1620 8570 0 1 {name=l lab=cb}
C {lab_pin.sym} 1620 8600 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1620 8630 0 1 {name=l lab=spd}
T {as m71} 1650 8640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 8720 0 0 {name=M187 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 8720 0 0 {name=l lab=xp}
C {lab_pin.sym} 1620 8690 0 1 {name=l lab=cb}
C {lab_pin.sym} 1620 8720 0 1 {name=l lab=vss}
C {lab_pin.sym} 1620 8750 0 1 {name=l lab=snd}
T {as m72} 1650 8760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 8600 0 0 {name=M188 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 8600 0 0 {name=l lab=cb}
C {lab_pin.sym} 2020 8570 0 1 {name=l lab=spd}
C {lab_pin.sym} 2020 8600 0 1 {name=l lab=vdd}
C {lab_pin.sym} 2020 8630 0 1 {name=l lab=vdd}
T {as m73} 2050 8640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 8720 0 0 {name=M189 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 8720 0 0 {name=l lab=cb}
C {lab_pin.sym} 2020 8690 0 1 {name=l lab=snd}
C {lab_pin.sym} 2020 8720 0 1 {name=l lab=vss}
C {lab_pin.sym} 2020 8750 0 1 {name=l lab=vss}
T {as m74} 2050 8760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 9000 0 0 {name=M190 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 9000 0 0 {name=l lab=c1p}
C {lab_pin.sym} 20 8970 0 1 {name=l lab=c2p}
C {lab_pin.sym} 20 9000 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 9030 0 1 {name=l lab=vdd}
T {as m5} 50 9040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 9120 0 0 {name=M191 l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 9120 0 0 {name=l lab=c1p}
C {lab_pin.sym} 20 9090 0 1 {name=l lab=c2p}
C {lab_pin.sym} 20 9120 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 9150 0 1 {name=l lab=vss}
T {as m6} 50 9160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 9000 0 0 {name=M192 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 9000 0 0 {name=l lab=c1n}
C {lab_pin.sym} 420 8970 0 1 {name=l lab=c2n}
C {lab_pin.sym} 420 9000 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 9030 0 1 {name=l lab=vdd}
T {as m5} 450 9040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 9120 0 0 {name=M193 l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 9120 0 0 {name=l lab=c1n}
C {lab_pin.sym} 420 9090 0 1 {name=l lab=c2n}
C {lab_pin.sym} 420 9120 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 9150 0 1 {name=l lab=vss}
T {as m6} 450 9160 0 0 0.15 0.15 {}

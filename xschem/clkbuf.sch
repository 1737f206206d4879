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
C {opin.sym} -600 320 0 0 {name=p9 lab=clk_i}
C {opin.sym} -600 360 0 0 {name=p10 lab=clk_ib}
C {opin.sym} -600 400 0 0 {name=p11 lab=clk_cal}
C {iopin.sym} -600 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -600 480 0 0 {name=p13 lab=vss}
T {input filter, two poles near 1 ghz with the polyphase load, so the rc-cr stage sees mostly the fundamental} 0 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=2.83e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l lab=ckp}
C {lab_pin.sym} 0 30 0 0 {name=l lab=n1p}
T {800 ohm, pad sees c1 behind it} 20 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l lab=n1p}
C {lab_pin.sym} 200 30 0 0 {name=l lab=vss}
T {400 ff, first pole} 220 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l lab=n1p}
C {lab_pin.sym} 400 30 0 0 {name=l lab=n2p}
T {1 kohm, second pole} 420 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l lab=n2p}
C {lab_pin.sym} 600 30 0 0 {name=l lab=vss}
T {100 ff, second pole} 620 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l lab=n2p}
C {lab_pin.sym} 800 30 0 0 {name=l lab=ap}
T {500 ff ac coupling, 30 mhz corner with r3} 820 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R3 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l lab=ap}
C {lab_pin.sym} 1000 30 0 0 {name=l lab=vt}
T {10 kohm, biases ap at the limiter trip point} 1020 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R4 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l lab=ap}
C {lab_pin.sym} 1200 30 0 0 {name=l lab=qp}
T {rc branch, 10 kohm x 26 ff = 1/(2 pi 625 mhz)} 1220 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C4 model=cap_cmim w=4.1e-6 l=4.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l lab=qp}
C {lab_pin.sym} 1400 30 0 0 {name=l lab=vss}
T {26 ff, equal to c5 so the branches stay 90 deg apart} 1420 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C5 model=cap_cmim w=4.1e-6 l=4.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l lab=ap}
C {lab_pin.sym} 1600 30 0 0 {name=l lab=ip}
T {cr branch, as c4} 1620 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R5 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l lab=ip}
C {lab_pin.sym} 1800 30 0 0 {name=l lab=vt}
T {cr branch, as r4} 1820 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R6 w=1e-6 l=2.83e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l lab=ckn}
C {lab_pin.sym} 0 330 0 0 {name=l lab=n1n}
T {as r1} 20 340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=C6 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l lab=n1n}
C {lab_pin.sym} 200 330 0 0 {name=l lab=vss}
T {as c1} 220 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R7 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l lab=n1n}
C {lab_pin.sym} 400 330 0 0 {name=l lab=n2n}
T {as r2} 420 340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C7 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l lab=n2n}
C {lab_pin.sym} 600 330 0 0 {name=l lab=vss}
T {as c2} 620 340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C8 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l lab=n2n}
C {lab_pin.sym} 800 330 0 0 {name=l lab=an}
T {as c3} 820 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R8 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l lab=an}
C {lab_pin.sym} 1000 330 0 0 {name=l lab=vt}
T {as r3} 1020 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R9 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l lab=an}
C {lab_pin.sym} 1200 330 0 0 {name=l lab=qn}
T {as r4} 1220 340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=C9 model=cap_cmim w=4.1e-6 l=4.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l lab=qn}
C {lab_pin.sym} 1400 330 0 0 {name=l lab=vss}
T {as c4} 1420 340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=C10 model=cap_cmim w=4.1e-6 l=4.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l lab=an}
C {lab_pin.sym} 1600 330 0 0 {name=l lab=in}
T {as c5} 1620 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=R10 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 270 0 0 {name=l lab=in}
C {lab_pin.sym} 1800 330 0 0 {name=l lab=vt}
T {as r5} 1820 340 0 0 0.15 0.15 {}
T {trip point reference} 2100 -10 0 0 0.25 0.25 {}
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
T {replica of the first limiter stage, about 10 uA} 2150 130 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2500 150 0 0 {name=C11 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 120 0 0 {name=l lab=vt}
C {lab_pin.sym} 2500 180 0 0 {name=l lab=vss}
T {220 ff, holds vt against common-mode kicks} 2520 190 0 0 0.15 0.15 {}
T {0 deg limiters and drivers} 0 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 760 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 640 0 0 {name=l lab=ip}
C {lab_pin.sym} -20 760 0 0 {name=l lab=ip}
C {lab_pin.sym} 20 610 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 670 0 1 {name=l lab=i1p}
C {lab_pin.sym} 20 730 0 1 {name=l lab=i1p}
C {lab_pin.sym} 20 760 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 790 0 1 {name=l lab=vss}
T {small, self-biased at vt, matches m1 m2} 50 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 640 0 0 {name=M5 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 760 0 0 {name=M6 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 640 0 0 {name=l lab=i1p}
C {lab_pin.sym} 380 760 0 0 {name=l lab=i1p}
C {lab_pin.sym} 420 610 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 640 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 670 0 1 {name=l lab=i2p}
C {lab_pin.sym} 420 730 0 1 {name=l lab=i2p}
C {lab_pin.sym} 420 760 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 790 0 1 {name=l lab=vss}
T {second gain stage, n 1.3u balances the chain duty cycle} 450 680 0 0 0.15 0.15 {}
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
T {predriver, fanout 3 into m11 m12} 1250 680 0 0 0.15 0.15 {}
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
T {150 ff in about 55 ps at typical} 1650 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l lab=in}
C {lab_pin.sym} -20 1160 0 0 {name=l lab=in}
C {lab_pin.sym} 20 1010 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 1070 0 1 {name=l lab=i1n}
C {lab_pin.sym} 20 1130 0 1 {name=l lab=i1n}
C {lab_pin.sym} 20 1160 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 1190 0 1 {name=l lab=vss}
T {as m3 m4} 50 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1040 0 0 {name=M15 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1160 0 0 {name=M16 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1040 0 0 {name=l lab=i1n}
C {lab_pin.sym} 380 1160 0 0 {name=l lab=i1n}
C {lab_pin.sym} 420 1010 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 1040 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 1070 0 1 {name=l lab=i2n}
C {lab_pin.sym} 420 1130 0 1 {name=l lab=i2n}
C {lab_pin.sym} 420 1160 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 1190 0 1 {name=l lab=vss}
T {as m5 m6} 450 1080 0 0 0.15 0.15 {}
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
T {as m9 m10} 1250 1080 0 0 0.15 0.15 {}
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
T {as m11 m12} 1650 1080 0 0 0.15 0.15 {}
T {90 deg limiters, first two stages as the 0 deg chain} 0 1320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1440 0 0 {name=l lab=qp}
C {lab_pin.sym} -20 1560 0 0 {name=l lab=qp}
C {lab_pin.sym} 20 1410 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 1440 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 1470 0 1 {name=l lab=q1p}
C {lab_pin.sym} 20 1530 0 1 {name=l lab=q1p}
C {lab_pin.sym} 20 1560 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 1590 0 1 {name=l lab=vss}
T {as m3 m4, same gate load on the rc node} 50 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1440 0 0 {name=M25 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1560 0 0 {name=M26 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1440 0 0 {name=l lab=q1p}
C {lab_pin.sym} 380 1560 0 0 {name=l lab=q1p}
C {lab_pin.sym} 420 1410 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 1440 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 1470 0 1 {name=l lab=q2p}
C {lab_pin.sym} 420 1530 0 1 {name=l lab=q2p}
C {lab_pin.sym} 420 1560 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 1590 0 1 {name=l lab=vss}
T {as m5 m6} 450 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1440 0 0 {name=M29 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=M30 l=0.3u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1440 0 0 {name=l lab=q2p}
C {lab_pin.sym} 1180 1560 0 0 {name=l lab=q2p}
C {lab_pin.sym} 1220 1410 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1220 1440 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1220 1470 0 1 {name=l lab=q3p}
C {lab_pin.sym} 1220 1530 0 1 {name=l lab=q3p}
C {lab_pin.sym} 1220 1560 0 1 {name=l lab=vss}
C {lab_pin.sym} 1220 1590 0 1 {name=l lab=vss}
T {0.3 um long, sets the 90 deg chain delay equal to the 0 deg chain without a dummy load} 1250 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1440 0 0 {name=M31 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=M32 l=0.3u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1440 0 0 {name=l lab=q3p}
C {lab_pin.sym} 1580 1560 0 0 {name=l lab=q3p}
C {lab_pin.sym} 1620 1410 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1620 1440 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1620 1470 0 1 {name=l lab=clk_q}
C {lab_pin.sym} 1620 1530 0 1 {name=l lab=clk_q}
C {lab_pin.sym} 1620 1560 0 1 {name=l lab=vss}
C {lab_pin.sym} 1620 1590 0 1 {name=l lab=vss}
T {as m29 m30, drives the qsel mux only} 1650 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1840 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1960 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1840 0 0 {name=l lab=qn}
C {lab_pin.sym} -20 1960 0 0 {name=l lab=qn}
C {lab_pin.sym} 20 1810 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 1840 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 1870 0 1 {name=l lab=q1n}
C {lab_pin.sym} 20 1930 0 1 {name=l lab=q1n}
C {lab_pin.sym} 20 1960 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 1990 0 1 {name=l lab=vss}
T {as m23 m24} 50 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1840 0 0 {name=M35 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1960 0 0 {name=M36 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1840 0 0 {name=l lab=q1n}
C {lab_pin.sym} 380 1960 0 0 {name=l lab=q1n}
C {lab_pin.sym} 420 1810 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 1840 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 1870 0 1 {name=l lab=q2n}
C {lab_pin.sym} 420 1930 0 1 {name=l lab=q2n}
C {lab_pin.sym} 420 1960 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 1990 0 1 {name=l lab=vss}
T {as m25 m26} 450 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1840 0 0 {name=M39 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1960 0 0 {name=M40 l=0.3u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1840 0 0 {name=l lab=q2n}
C {lab_pin.sym} 1180 1960 0 0 {name=l lab=q2n}
C {lab_pin.sym} 1220 1810 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1220 1840 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1220 1870 0 1 {name=l lab=q3n}
C {lab_pin.sym} 1220 1930 0 1 {name=l lab=q3n}
C {lab_pin.sym} 1220 1960 0 1 {name=l lab=vss}
C {lab_pin.sym} 1220 1990 0 1 {name=l lab=vss}
T {as m29 m30} 1250 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1840 0 0 {name=M41 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1960 0 0 {name=M42 l=0.3u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1840 0 0 {name=l lab=q3n}
C {lab_pin.sym} 1580 1960 0 0 {name=l lab=q3n}
C {lab_pin.sym} 1620 1810 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1620 1840 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1620 1870 0 1 {name=l lab=clk_qb}
C {lab_pin.sym} 1620 1930 0 1 {name=l lab=clk_qb}
C {lab_pin.sym} 1620 1960 0 1 {name=l lab=vss}
C {lab_pin.sym} 1620 1990 0 1 {name=l lab=vss}
T {as m31 m32} 1650 1880 0 0 0.15 0.15 {}
T {qsel mux, clk_q at qsel=0} 0 2120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2360 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2240 0 0 {name=l lab=qsel}
C {lab_pin.sym} -20 2360 0 0 {name=l lab=qsel}
C {lab_pin.sym} 20 2210 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 2240 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 2270 0 1 {name=l lab=qselb}
C {lab_pin.sym} 20 2330 0 1 {name=l lab=qselb}
C {lab_pin.sym} 20 2360 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 2390 0 1 {name=l lab=vss}
T {static select, small} 50 2280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2240 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2240 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2360 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2480 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2240 0 0 {name=l lab=clk_q}
C {lab_pin.sym} 420 2210 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 2240 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 2270 0 1 {name=l lab=ma}
C {lab_pin.sym} 500 2240 0 0 {name=l lab=qselb}
C {lab_pin.sym} 540 2210 0 1 {name=l lab=vdd}
C {lab_pin.sym} 540 2240 0 1 {name=l lab=vdd}
C {lab_pin.sym} 540 2270 0 1 {name=l lab=ma}
C {lab_pin.sym} 420 2330 0 1 {name=l lab=ma}
C {lab_pin.sym} 380 2360 0 0 {name=l lab=clk_q}
C {lab_pin.sym} 420 2360 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 2390 0 1 {name=l lab=nsa}
C {lab_pin.sym} 420 2450 0 1 {name=l lab=nsa}
C {lab_pin.sym} 380 2480 0 0 {name=l lab=qselb}
C {lab_pin.sym} 420 2480 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 2510 0 1 {name=l lab=vss}
T {nand, 1 um stacks for about 30 ps into the next nand} 570 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2240 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 2240 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2360 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2480 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2240 0 0 {name=l lab=clk_qb}
C {lab_pin.sym} 920 2210 0 1 {name=l lab=vdd}
C {lab_pin.sym} 920 2240 0 1 {name=l lab=vdd}
C {lab_pin.sym} 920 2270 0 1 {name=l lab=mb}
C {lab_pin.sym} 1000 2240 0 0 {name=l lab=qsel}
C {lab_pin.sym} 1040 2210 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1040 2240 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1040 2270 0 1 {name=l lab=mb}
C {lab_pin.sym} 920 2330 0 1 {name=l lab=mb}
C {lab_pin.sym} 880 2360 0 0 {name=l lab=clk_qb}
C {lab_pin.sym} 920 2360 0 1 {name=l lab=vss}
C {lab_pin.sym} 920 2390 0 1 {name=l lab=nsb}
C {lab_pin.sym} 920 2450 0 1 {name=l lab=nsb}
C {lab_pin.sym} 880 2480 0 0 {name=l lab=qsel}
C {lab_pin.sym} 920 2480 0 1 {name=l lab=vss}
C {lab_pin.sym} 920 2510 0 1 {name=l lab=vss}
T {as m45 to m48} 1070 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2240 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 2240 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2360 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2480 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2240 0 0 {name=l lab=ma}
C {lab_pin.sym} 1420 2210 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1420 2240 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1420 2270 0 1 {name=l lab=d0}
C {lab_pin.sym} 1500 2240 0 0 {name=l lab=mb}
C {lab_pin.sym} 1540 2210 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1540 2240 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1540 2270 0 1 {name=l lab=d0}
C {lab_pin.sym} 1420 2330 0 1 {name=l lab=d0}
C {lab_pin.sym} 1380 2360 0 0 {name=l lab=ma}
C {lab_pin.sym} 1420 2360 0 1 {name=l lab=vss}
C {lab_pin.sym} 1420 2390 0 1 {name=l lab=nsy}
C {lab_pin.sym} 1420 2450 0 1 {name=l lab=nsy}
C {lab_pin.sym} 1380 2480 0 0 {name=l lab=mb}
C {lab_pin.sym} 1420 2480 0 1 {name=l lab=vss}
C {lab_pin.sym} 1420 2510 0 1 {name=l lab=vss}
T {as m45 to m48} 1570 2300 0 0 0.15 0.15 {}
T {cph delay line, eight cells of sharpener, driver, rc node with switched cap_cmim units of about 3.4 ff} 0 2620 0 0 0.25 0.25 {}
T {each cell restores full swing before its own rc node, so the cell delays add and the line stays monotonic at the slow corner} 0 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2740 0 0 {name=M57 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2740 0 0 {name=l lab=d0}
C {lab_pin.sym} -20 2860 0 0 {name=l lab=d0}
C {lab_pin.sym} 20 2710 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 2740 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 2770 0 1 {name=l lab=f1}
C {lab_pin.sym} 20 2830 0 1 {name=l lab=f1}
C {lab_pin.sym} 20 2860 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 2890 0 1 {name=l lab=vss}
T {sharpener, small so the rc node sees little fixed load} 40 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 2740 0 0 {name=M59 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 2860 0 0 {name=M60 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 2740 0 0 {name=l lab=f1}
C {lab_pin.sym} 230 2860 0 0 {name=l lab=f1}
C {lab_pin.sym} 270 2710 0 1 {name=l lab=vdd}
C {lab_pin.sym} 270 2740 0 1 {name=l lab=vdd}
C {lab_pin.sym} 270 2770 0 1 {name=l lab=e1}
C {lab_pin.sym} 270 2830 0 1 {name=l lab=e1}
C {lab_pin.sym} 270 2860 0 1 {name=l lab=vss}
C {lab_pin.sym} 270 2890 0 1 {name=l lab=vss}
T {driver, about 1 kohm against the 10 kohm of r11} 290 2930 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 2800 0 0 {name=R11 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2770 0 0 {name=l lab=e1}
C {lab_pin.sym} 400 2830 0 0 {name=l lab=d1}
T {10 kohm, the step follows the kit's rc spread} 290 2960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 550 2700 0 0 {name=C16 model=cap_cmim w=1.43e-6 l=1.43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 550 2670 0 0 {name=l lab=d1}
C {lab_pin.sym} 550 2730 0 0 {name=l lab=s1a}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 2860 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 2830 0 1 {name=l lab=s1a}
C {lab_pin.sym} 530 2860 0 0 {name=l lab=cph0}
C {lab_pin.sym} 570 2860 0 1 {name=l lab=vss}
C {lab_pin.sym} 570 2890 0 1 {name=l lab=vss}
T {1 lsb, 0.95 of a unit, a unit weighs more in the lightly loaded cell 1} 570 2720 0 0 0.15 0.15 {}
T {0.3 um per unit, small off junction} 570 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 680 2700 0 0 {name=C17 model=cap_cmim w=1.43e-6 l=1.43e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 680 2670 0 0 {name=l lab=d1}
C {lab_pin.sym} 680 2730 0 0 {name=l lab=s1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2860 0 0 {name=M62 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2830 0 1 {name=l lab=s1b}
C {lab_pin.sym} 660 2860 0 0 {name=l lab=cph1}
C {lab_pin.sym} 700 2860 0 1 {name=l lab=vss}
C {lab_pin.sym} 700 2890 0 1 {name=l lab=vss}
T {2 units, trimmed as c16} 700 2720 0 0 0.15 0.15 {}
T {2 switches} 700 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2740 0 0 {name=M63 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2860 0 0 {name=M64 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2740 0 0 {name=l lab=d1}
C {lab_pin.sym} 780 2860 0 0 {name=l lab=d1}
C {lab_pin.sym} 820 2710 0 1 {name=l lab=vdd}
C {lab_pin.sym} 820 2740 0 1 {name=l lab=vdd}
C {lab_pin.sym} 820 2770 0 1 {name=l lab=f2}
C {lab_pin.sym} 820 2830 0 1 {name=l lab=f2}
C {lab_pin.sym} 820 2860 0 1 {name=l lab=vss}
C {lab_pin.sym} 820 2890 0 1 {name=l lab=vss}
T {as m57 m58} 840 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 2740 0 0 {name=M65 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 2860 0 0 {name=M66 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 2740 0 0 {name=l lab=g2}
C {lab_pin.sym} 1030 2860 0 0 {name=l lab=g2}
C {lab_pin.sym} 1070 2710 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1070 2740 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1070 2770 0 1 {name=l lab=e2}
C {lab_pin.sym} 1070 2830 0 1 {name=l lab=e2}
C {lab_pin.sym} 1070 2860 0 1 {name=l lab=vss}
C {lab_pin.sym} 1070 2890 0 1 {name=l lab=vss}
T {as m59 m60} 1090 2930 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 2800 0 0 {name=R12 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2770 0 0 {name=l lab=e2}
C {lab_pin.sym} 1200 2830 0 0 {name=l lab=d2}
T {as r11} 1090 2960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1350 2700 0 0 {name=C18 model=cap_cmim w=1.47e-6 l=1.47e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1350 2670 0 0 {name=l lab=d2}
C {lab_pin.sym} 1350 2730 0 0 {name=l lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 2860 0 0 {name=M67 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 2830 0 1 {name=l lab=s2}
C {lab_pin.sym} 1330 2860 0 0 {name=l lab=cph2}
C {lab_pin.sym} 1370 2860 0 1 {name=l lab=vss}
C {lab_pin.sym} 1370 2890 0 1 {name=l lab=vss}
T {4 units, cph2} 1370 2720 0 0 0.15 0.15 {}
T {4 switches} 1370 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2740 0 0 {name=M68 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2860 0 0 {name=M69 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2740 0 0 {name=l lab=d2}
C {lab_pin.sym} 1580 2860 0 0 {name=l lab=d2}
C {lab_pin.sym} 1620 2710 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1620 2740 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1620 2770 0 1 {name=l lab=f3}
C {lab_pin.sym} 1620 2830 0 1 {name=l lab=f3}
C {lab_pin.sym} 1620 2860 0 1 {name=l lab=vss}
C {lab_pin.sym} 1620 2890 0 1 {name=l lab=vss}
T {as m57 m58} 1640 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 2740 0 0 {name=M70 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 2860 0 0 {name=M71 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 2740 0 0 {name=l lab=f3}
C {lab_pin.sym} 1830 2860 0 0 {name=l lab=f3}
C {lab_pin.sym} 1870 2710 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1870 2740 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1870 2770 0 1 {name=l lab=e3}
C {lab_pin.sym} 1870 2830 0 1 {name=l lab=e3}
C {lab_pin.sym} 1870 2860 0 1 {name=l lab=vss}
C {lab_pin.sym} 1870 2890 0 1 {name=l lab=vss}
T {as m59 m60} 1890 2930 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 2800 0 0 {name=R13 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2770 0 0 {name=l lab=e3}
C {lab_pin.sym} 2000 2830 0 0 {name=l lab=d3}
T {as r11} 1890 2960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2150 2700 0 0 {name=C19 model=cap_cmim w=1.47e-6 l=1.47e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2150 2670 0 0 {name=l lab=d3}
C {lab_pin.sym} 2150 2730 0 0 {name=l lab=s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 2860 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 2830 0 1 {name=l lab=s3}
C {lab_pin.sym} 2130 2860 0 0 {name=l lab=cph3}
C {lab_pin.sym} 2170 2860 0 1 {name=l lab=vss}
C {lab_pin.sym} 2170 2890 0 1 {name=l lab=vss}
T {half of cph3} 2170 2720 0 0 0.15 0.15 {}
T {4 switches} 2170 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2740 0 0 {name=M73 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2860 0 0 {name=M74 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 2740 0 0 {name=l lab=d3}
C {lab_pin.sym} 2380 2860 0 0 {name=l lab=d3}
C {lab_pin.sym} 2420 2710 0 1 {name=l lab=vdd}
C {lab_pin.sym} 2420 2740 0 1 {name=l lab=vdd}
C {lab_pin.sym} 2420 2770 0 1 {name=l lab=f4}
C {lab_pin.sym} 2420 2830 0 1 {name=l lab=f4}
C {lab_pin.sym} 2420 2860 0 1 {name=l lab=vss}
C {lab_pin.sym} 2420 2890 0 1 {name=l lab=vss}
T {as m57 m58} 2440 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 2740 0 0 {name=M75 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 2860 0 0 {name=M76 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2630 2740 0 0 {name=l lab=g4}
C {lab_pin.sym} 2630 2860 0 0 {name=l lab=g4}
C {lab_pin.sym} 2670 2710 0 1 {name=l lab=vdd}
C {lab_pin.sym} 2670 2740 0 1 {name=l lab=vdd}
C {lab_pin.sym} 2670 2770 0 1 {name=l lab=e4}
C {lab_pin.sym} 2670 2830 0 1 {name=l lab=e4}
C {lab_pin.sym} 2670 2860 0 1 {name=l lab=vss}
C {lab_pin.sym} 2670 2890 0 1 {name=l lab=vss}
T {as m59 m60} 2690 2930 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2800 2800 0 0 {name=R14 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 2770 0 0 {name=l lab=e4}
C {lab_pin.sym} 2800 2830 0 0 {name=l lab=d4}
T {as r11} 2690 2960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2950 2700 0 0 {name=C20 model=cap_cmim w=1.47e-6 l=1.47e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2950 2670 0 0 {name=l lab=d4}
C {lab_pin.sym} 2950 2730 0 0 {name=l lab=s4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 2860 0 0 {name=M77 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 2830 0 1 {name=l lab=s4}
C {lab_pin.sym} 2930 2860 0 0 {name=l lab=cph3}
C {lab_pin.sym} 2970 2860 0 1 {name=l lab=vss}
C {lab_pin.sym} 2970 2890 0 1 {name=l lab=vss}
T {half of cph3} 2970 2720 0 0 0.15 0.15 {}
T {4 switches} 2970 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3240 0 0 {name=M78 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3360 0 0 {name=M79 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3240 0 0 {name=l lab=d4}
C {lab_pin.sym} -20 3360 0 0 {name=l lab=d4}
C {lab_pin.sym} 20 3210 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 3240 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 3270 0 1 {name=l lab=f5}
C {lab_pin.sym} 20 3330 0 1 {name=l lab=f5}
C {lab_pin.sym} 20 3360 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 3390 0 1 {name=l lab=vss}
T {as m57 m58} 40 3400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 3240 0 0 {name=M80 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 3360 0 0 {name=M81 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 3240 0 0 {name=l lab=f5}
C {lab_pin.sym} 230 3360 0 0 {name=l lab=f5}
C {lab_pin.sym} 270 3210 0 1 {name=l lab=vdd}
C {lab_pin.sym} 270 3240 0 1 {name=l lab=vdd}
C {lab_pin.sym} 270 3270 0 1 {name=l lab=e5}
C {lab_pin.sym} 270 3330 0 1 {name=l lab=e5}
C {lab_pin.sym} 270 3360 0 1 {name=l lab=vss}
C {lab_pin.sym} 270 3390 0 1 {name=l lab=vss}
T {as m59 m60} 290 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 3300 0 0 {name=R15 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 3270 0 0 {name=l lab=e5}
C {lab_pin.sym} 400 3330 0 0 {name=l lab=d5}
T {as r11} 290 3460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 550 3200 0 0 {name=C21 model=cap_cmim w=1.49e-6 l=1.49e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 550 3170 0 0 {name=l lab=d5}
C {lab_pin.sym} 550 3230 0 0 {name=l lab=s5}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 3360 0 0 {name=M82 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 3330 0 1 {name=l lab=s5}
C {lab_pin.sym} 530 3360 0 0 {name=l lab=cph4}
C {lab_pin.sym} 570 3360 0 1 {name=l lab=vss}
C {lab_pin.sym} 570 3390 0 1 {name=l lab=vss}
T {quarter of cph4, 1.49 um so the carry into cph4 matches one lsb} 570 3220 0 0 0.15 0.15 {}
T {4 switches} 570 3400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3240 0 0 {name=M83 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3360 0 0 {name=M84 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3240 0 0 {name=l lab=d5}
C {lab_pin.sym} 780 3360 0 0 {name=l lab=d5}
C {lab_pin.sym} 820 3210 0 1 {name=l lab=vdd}
C {lab_pin.sym} 820 3240 0 1 {name=l lab=vdd}
C {lab_pin.sym} 820 3270 0 1 {name=l lab=f6}
C {lab_pin.sym} 820 3330 0 1 {name=l lab=f6}
C {lab_pin.sym} 820 3360 0 1 {name=l lab=vss}
C {lab_pin.sym} 820 3390 0 1 {name=l lab=vss}
T {as m57 m58} 840 3400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 3240 0 0 {name=M85 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 3360 0 0 {name=M86 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 3240 0 0 {name=l lab=g6}
C {lab_pin.sym} 1030 3360 0 0 {name=l lab=g6}
C {lab_pin.sym} 1070 3210 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1070 3240 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1070 3270 0 1 {name=l lab=e6}
C {lab_pin.sym} 1070 3330 0 1 {name=l lab=e6}
C {lab_pin.sym} 1070 3360 0 1 {name=l lab=vss}
C {lab_pin.sym} 1070 3390 0 1 {name=l lab=vss}
T {as m59 m60} 1090 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 3300 0 0 {name=R16 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3270 0 0 {name=l lab=e6}
C {lab_pin.sym} 1200 3330 0 0 {name=l lab=d6}
T {as r11} 1090 3460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1350 3200 0 0 {name=C22 model=cap_cmim w=1.49e-6 l=1.49e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1350 3170 0 0 {name=l lab=d6}
C {lab_pin.sym} 1350 3230 0 0 {name=l lab=s6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 3360 0 0 {name=M87 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 3330 0 1 {name=l lab=s6}
C {lab_pin.sym} 1330 3360 0 0 {name=l lab=cph4}
C {lab_pin.sym} 1370 3360 0 1 {name=l lab=vss}
C {lab_pin.sym} 1370 3390 0 1 {name=l lab=vss}
T {quarter of cph4} 1370 3220 0 0 0.15 0.15 {}
T {4 switches} 1370 3400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3240 0 0 {name=M88 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3360 0 0 {name=M89 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3240 0 0 {name=l lab=d6}
C {lab_pin.sym} 1580 3360 0 0 {name=l lab=d6}
C {lab_pin.sym} 1620 3210 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1620 3240 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1620 3270 0 1 {name=l lab=f7}
C {lab_pin.sym} 1620 3330 0 1 {name=l lab=f7}
C {lab_pin.sym} 1620 3360 0 1 {name=l lab=vss}
C {lab_pin.sym} 1620 3390 0 1 {name=l lab=vss}
T {as m57 m58} 1640 3400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 3240 0 0 {name=M90 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 3360 0 0 {name=M91 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 3240 0 0 {name=l lab=f7}
C {lab_pin.sym} 1830 3360 0 0 {name=l lab=f7}
C {lab_pin.sym} 1870 3210 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1870 3240 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1870 3270 0 1 {name=l lab=e7}
C {lab_pin.sym} 1870 3330 0 1 {name=l lab=e7}
C {lab_pin.sym} 1870 3360 0 1 {name=l lab=vss}
C {lab_pin.sym} 1870 3390 0 1 {name=l lab=vss}
T {as m59 m60} 1890 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 3300 0 0 {name=R17 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 3270 0 0 {name=l lab=e7}
C {lab_pin.sym} 2000 3330 0 0 {name=l lab=d7}
T {as r11} 1890 3460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2150 3200 0 0 {name=C23 model=cap_cmim w=1.49e-6 l=1.49e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2150 3170 0 0 {name=l lab=d7}
C {lab_pin.sym} 2150 3230 0 0 {name=l lab=s7}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 3360 0 0 {name=M92 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 3330 0 1 {name=l lab=s7}
C {lab_pin.sym} 2130 3360 0 0 {name=l lab=cph4}
C {lab_pin.sym} 2170 3360 0 1 {name=l lab=vss}
C {lab_pin.sym} 2170 3390 0 1 {name=l lab=vss}
T {quarter of cph4} 2170 3220 0 0 0.15 0.15 {}
T {4 switches} 2170 3400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3240 0 0 {name=M93 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3360 0 0 {name=M94 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 3240 0 0 {name=l lab=d7}
C {lab_pin.sym} 2380 3360 0 0 {name=l lab=d7}
C {lab_pin.sym} 2420 3210 0 1 {name=l lab=vdd}
C {lab_pin.sym} 2420 3240 0 1 {name=l lab=vdd}
C {lab_pin.sym} 2420 3270 0 1 {name=l lab=f8}
C {lab_pin.sym} 2420 3330 0 1 {name=l lab=f8}
C {lab_pin.sym} 2420 3360 0 1 {name=l lab=vss}
C {lab_pin.sym} 2420 3390 0 1 {name=l lab=vss}
T {as m57 m58} 2440 3400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 3240 0 0 {name=M95 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 3360 0 0 {name=M96 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2630 3240 0 0 {name=l lab=g8}
C {lab_pin.sym} 2630 3360 0 0 {name=l lab=g8}
C {lab_pin.sym} 2670 3210 0 1 {name=l lab=vdd}
C {lab_pin.sym} 2670 3240 0 1 {name=l lab=vdd}
C {lab_pin.sym} 2670 3270 0 1 {name=l lab=e8}
C {lab_pin.sym} 2670 3330 0 1 {name=l lab=e8}
C {lab_pin.sym} 2670 3360 0 1 {name=l lab=vss}
C {lab_pin.sym} 2670 3390 0 1 {name=l lab=vss}
T {as m59 m60} 2690 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2800 3300 0 0 {name=R18 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 3270 0 0 {name=l lab=e8}
C {lab_pin.sym} 2800 3330 0 0 {name=l lab=d8}
T {as r11} 2690 3460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2950 3200 0 0 {name=C24 model=cap_cmim w=1.49e-6 l=1.49e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2950 3170 0 0 {name=l lab=d8}
C {lab_pin.sym} 2950 3230 0 0 {name=l lab=s8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 3360 0 0 {name=M97 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 3330 0 1 {name=l lab=s8}
C {lab_pin.sym} 2930 3360 0 0 {name=l lab=cph4}
C {lab_pin.sym} 2970 3360 0 1 {name=l lab=vss}
C {lab_pin.sym} 2970 3390 0 1 {name=l lab=vss}
T {quarter of cph4} 2970 3220 0 0 0.15 0.15 {}
T {4 switches} 2970 3400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2700 0 0 {name=M110 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2700 0 0 {name=l lab=cph0}
C {lab_pin.sym} 660 2670 0 1 {name=l lab=d1}
C {lab_pin.sym} 660 2700 0 1 {name=l lab=vdd}
C {lab_pin.sym} 660 2730 0 1 {name=l lab=s1a}
T {ties the open plate to the rc node, so an unselected unit carries no charge history} 560 2600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 2700 0 0 {name=M111 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2700 0 0 {name=l lab=cph1}
C {lab_pin.sym} 780 2670 0 1 {name=l lab=d1}
C {lab_pin.sym} 780 2700 0 1 {name=l lab=vdd}
C {lab_pin.sym} 780 2730 0 1 {name=l lab=s1b}
T {as m110} 700 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2700 0 0 {name=M112 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2700 0 0 {name=l lab=cph2}
C {lab_pin.sym} 1460 2670 0 1 {name=l lab=d2}
C {lab_pin.sym} 1460 2700 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1460 2730 0 1 {name=l lab=s2}
T {as m110} 1400 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 2700 0 0 {name=M113 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2700 0 0 {name=l lab=cph3}
C {lab_pin.sym} 2260 2670 0 1 {name=l lab=d3}
C {lab_pin.sym} 2260 2700 0 1 {name=l lab=vdd}
C {lab_pin.sym} 2260 2730 0 1 {name=l lab=s3}
T {as m110} 2200 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 2700 0 0 {name=M114 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2700 0 0 {name=l lab=cph3}
C {lab_pin.sym} 3060 2670 0 1 {name=l lab=d4}
C {lab_pin.sym} 3060 2700 0 1 {name=l lab=vdd}
C {lab_pin.sym} 3060 2730 0 1 {name=l lab=s4}
T {as m110} 3000 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 3200 0 0 {name=M115 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3200 0 0 {name=l lab=cph4}
C {lab_pin.sym} 660 3170 0 1 {name=l lab=d5}
C {lab_pin.sym} 660 3200 0 1 {name=l lab=vdd}
C {lab_pin.sym} 660 3230 0 1 {name=l lab=s5}
T {as m110} 600 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 3200 0 0 {name=M116 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3200 0 0 {name=l lab=cph4}
C {lab_pin.sym} 1460 3170 0 1 {name=l lab=d6}
C {lab_pin.sym} 1460 3200 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1460 3230 0 1 {name=l lab=s6}
T {as m110} 1400 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 3200 0 0 {name=M117 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 3200 0 0 {name=l lab=cph4}
C {lab_pin.sym} 2260 3170 0 1 {name=l lab=d7}
C {lab_pin.sym} 2260 3200 0 1 {name=l lab=vdd}
C {lab_pin.sym} 2260 3230 0 1 {name=l lab=s7}
T {as m110} 2200 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 3200 0 0 {name=M118 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 3200 0 0 {name=l lab=cph4}
C {lab_pin.sym} 3060 3170 0 1 {name=l lab=d8}
C {lab_pin.sym} 3060 3200 0 1 {name=l lab=vdd}
C {lab_pin.sym} 3060 3230 0 1 {name=l lab=s8}
T {as m110} 3000 3140 0 0 0.15 0.15 {}
T {even cells invert once more, so the sharpener threshold errors of neighbouring cells cancel in the duty cycle} 800 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 925 3010 0 0 {name=M102 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 925 3130 0 0 {name=M103 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 905 3010 0 0 {name=l lab=f2}
C {lab_pin.sym} 905 3130 0 0 {name=l lab=f2}
C {lab_pin.sym} 945 2980 0 1 {name=l lab=vdd}
C {lab_pin.sym} 945 3010 0 1 {name=l lab=vdd}
C {lab_pin.sym} 945 3040 0 1 {name=l lab=g2}
C {lab_pin.sym} 945 3100 0 1 {name=l lab=g2}
C {lab_pin.sym} 945 3130 0 1 {name=l lab=vss}
C {lab_pin.sym} 945 3160 0 1 {name=l lab=vss}
T {as m57 m58} 965 3070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2525 3010 0 0 {name=M104 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2525 3130 0 0 {name=M105 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2505 3010 0 0 {name=l lab=f4}
C {lab_pin.sym} 2505 3130 0 0 {name=l lab=f4}
C {lab_pin.sym} 2545 2980 0 1 {name=l lab=vdd}
C {lab_pin.sym} 2545 3010 0 1 {name=l lab=vdd}
C {lab_pin.sym} 2545 3040 0 1 {name=l lab=g4}
C {lab_pin.sym} 2545 3100 0 1 {name=l lab=g4}
C {lab_pin.sym} 2545 3130 0 1 {name=l lab=vss}
C {lab_pin.sym} 2545 3160 0 1 {name=l lab=vss}
T {as m57 m58} 2565 3070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 925 3510 0 0 {name=M106 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 925 3630 0 0 {name=M107 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 905 3510 0 0 {name=l lab=f6}
C {lab_pin.sym} 905 3630 0 0 {name=l lab=f6}
C {lab_pin.sym} 945 3480 0 1 {name=l lab=vdd}
C {lab_pin.sym} 945 3510 0 1 {name=l lab=vdd}
C {lab_pin.sym} 945 3540 0 1 {name=l lab=g6}
C {lab_pin.sym} 945 3600 0 1 {name=l lab=g6}
C {lab_pin.sym} 945 3630 0 1 {name=l lab=vss}
C {lab_pin.sym} 945 3660 0 1 {name=l lab=vss}
T {as m57 m58} 965 3570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2525 3510 0 0 {name=M108 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2525 3630 0 0 {name=M109 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2505 3510 0 0 {name=l lab=f8}
C {lab_pin.sym} 2505 3630 0 0 {name=l lab=f8}
C {lab_pin.sym} 2545 3480 0 1 {name=l lab=vdd}
C {lab_pin.sym} 2545 3510 0 1 {name=l lab=vdd}
C {lab_pin.sym} 2545 3540 0 1 {name=l lab=g8}
C {lab_pin.sym} 2545 3600 0 1 {name=l lab=g8}
C {lab_pin.sym} 2545 3630 0 1 {name=l lab=vss}
C {lab_pin.sym} 2545 3660 0 1 {name=l lab=vss}
T {as m57 m58} 2565 3570 0 0 0.15 0.15 {}
T {clk_cal driver} 0 3820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3940 0 0 {name=M98 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4060 0 0 {name=M99 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3940 0 0 {name=l lab=d8}
C {lab_pin.sym} -20 4060 0 0 {name=l lab=d8}
C {lab_pin.sym} 20 3910 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 3940 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 3970 0 1 {name=l lab=b1}
C {lab_pin.sym} 20 4030 0 1 {name=l lab=b1}
C {lab_pin.sym} 20 4060 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 4090 0 1 {name=l lab=vss}
T {sharpens the rc edge, fanout 3} 50 3980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3940 0 0 {name=M100 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4060 0 0 {name=M101 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3940 0 0 {name=l lab=b1}
C {lab_pin.sym} 380 4060 0 0 {name=l lab=b1}
C {lab_pin.sym} 420 3910 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 3940 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 3970 0 1 {name=l lab=clk_cal}
C {lab_pin.sym} 420 4030 0 1 {name=l lab=clk_cal}
C {lab_pin.sym} 420 4060 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 4090 0 1 {name=l lab=vss}
T {100 ff of clkmux cal inputs, no edge limit} 450 3980 0 0 0.15 0.15 {}

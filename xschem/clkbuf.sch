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
T {rc branch, 10 kohm x 26 ff = 1/(2 pi 625 mhz), sets ap 45 deg after ip} 1220 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C4 model=cap_cmim w=4.1e-6 l=4.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l lab=qp}
C {lab_pin.sym} 1400 30 0 0 {name=l lab=vss}
T {26 ff, rc branch corner at 625 mhz with r4} 1420 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C5 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l lab=ap}
C {lab_pin.sym} 1600 30 0 0 {name=l lab=ip}
T {cr branch, 52 ff, twice c4 so the differential stage gates take less of the ip swing} 1620 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R5 w=0.5e-6 l=13.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l lab=ip}
C {lab_pin.sym} 1800 30 0 0 {name=l lab=vt}
T {7 kohm, keeps ip and in at vt, with c5 and the stage gates puts ip where the 10 kohm and 26 ff branch had it} 1820 40 0 0 0.15 0.15 {}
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
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=C10 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l lab=an}
C {lab_pin.sym} 1600 330 0 0 {name=l lab=in}
T {as c5} 1620 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=R10 w=0.5e-6 l=13.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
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
T {replica of the 45 deg limiter stage, about 10 uA} 2150 130 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2500 150 0 0 {name=C11 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 120 0 0 {name=l lab=vt}
C {lab_pin.sym} 2500 180 0 0 {name=l lab=vss}
T {220 ff, holds vt against common-mode kicks} 2520 190 0 0 0.15 0.15 {}
T {0 deg drivers} 0 520 0 0 0.25 0.25 {}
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
T {n 2.1u balances the chain duty cycle behind the differential stage} 450 680 0 0 0.15 0.15 {}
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
T {45 deg limiters at ap and an, first two stages as the 0 deg chain} 0 1320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1440 0 0 {name=l lab=ap}
C {lab_pin.sym} 20 1410 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 1440 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 1470 0 1 {name=l lab=a1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1560 0 0 {name=l lab=ap}
C {lab_pin.sym} 20 1530 0 1 {name=l lab=a1p}
C {lab_pin.sym} 20 1560 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 1590 0 1 {name=l lab=vss}
T {small, self-biased at vt, matches m1 m2} 50 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1440 0 0 {name=M25 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1440 0 0 {name=l lab=a1p}
C {lab_pin.sym} 420 1410 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 1440 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 1470 0 1 {name=l lab=a2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1560 0 0 {name=M26 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1560 0 0 {name=l lab=a1p}
C {lab_pin.sym} 420 1530 0 1 {name=l lab=a2p}
C {lab_pin.sym} 420 1560 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 1590 0 1 {name=l lab=vss}
T {as m5 m6} 450 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1840 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1840 0 0 {name=l lab=an}
C {lab_pin.sym} 20 1810 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 1840 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 1870 0 1 {name=l lab=a1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1960 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1960 0 0 {name=l lab=an}
C {lab_pin.sym} 20 1930 0 1 {name=l lab=a1n}
C {lab_pin.sym} 20 1960 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 1990 0 1 {name=l lab=vss}
T {as m23 m24} 50 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1840 0 0 {name=M29 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1840 0 0 {name=l lab=a1n}
C {lab_pin.sym} 420 1810 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 1840 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 1870 0 1 {name=l lab=a2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1960 0 0 {name=M30 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1960 0 0 {name=l lab=a1n}
C {lab_pin.sym} 420 1930 0 1 {name=l lab=a2n}
C {lab_pin.sym} 420 1960 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 1990 0 1 {name=l lab=vss}
T {as m25 m26} 450 1880 0 0 0.15 0.15 {}
T {qsel mux, a2p at qsel=0} 0 2120 0 0 0.25 0.25 {}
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
T {static select, small} 50 2280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2240 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2240 0 0 {name=l lab=qselb}
C {lab_pin.sym} 420 2210 0 1 {name=l lab=a2p}
C {lab_pin.sym} 420 2240 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 2270 0 1 {name=l lab=d0}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2240 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2240 0 0 {name=l lab=qsel}
C {lab_pin.sym} 540 2210 0 1 {name=l lab=d0}
C {lab_pin.sym} 540 2240 0 1 {name=l lab=vdd}
C {lab_pin.sym} 540 2270 0 1 {name=l lab=a2p}
T {transmission gate, one stage less than a nand mux} 570 2280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2240 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2240 0 0 {name=l lab=qsel}
C {lab_pin.sym} 820 2210 0 1 {name=l lab=a2n}
C {lab_pin.sym} 820 2240 0 1 {name=l lab=vss}
C {lab_pin.sym} 820 2270 0 1 {name=l lab=d0}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 2240 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2240 0 0 {name=l lab=qselb}
C {lab_pin.sym} 940 2210 0 1 {name=l lab=d0}
C {lab_pin.sym} 940 2240 0 1 {name=l lab=vdd}
C {lab_pin.sym} 940 2270 0 1 {name=l lab=a2n}
T {as m33 m34} 970 2280 0 0 0.15 0.15 {}
T {cph delay line, two rc cells with switched cap_cmim units of about 2.5 ff} 0 2620 0 0 0.25 0.25 {}
T {d1 and d2 carry opposite edges and each bit is split between them, so the trip point errors cancel between qsel 0 and 1} 0 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2740 0 0 {name=M37 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2740 0 0 {name=l lab=d0}
C {lab_pin.sym} 20 2710 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 2740 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 2770 0 1 {name=l lab=e1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=M38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2860 0 0 {name=l lab=d0}
C {lab_pin.sym} 20 2830 0 1 {name=l lab=e1}
C {lab_pin.sym} 20 2860 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 2890 0 1 {name=l lab=vss}
T {about 400 ohm, so r11 sets most of the step} 50 2780 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 250 2800 0 0 {name=R11 w=0.5e-6 l=3.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 2770 0 0 {name=l lab=e1}
C {lab_pin.sym} 250 2830 0 0 {name=l lab=d1}
T {2 kohm} 270 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3240 0 0 {name=M39 l=0.13u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3240 0 0 {name=l lab=d1}
C {lab_pin.sym} 20 3210 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 3240 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 3270 0 1 {name=l lab=e2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3360 0 0 {name=M40 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3360 0 0 {name=l lab=d1}
C {lab_pin.sym} 20 3330 0 1 {name=l lab=e2}
C {lab_pin.sym} 20 3360 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 3390 0 1 {name=l lab=vss}
T {inverts, no sharpener, so the fixed delay stays short} 50 3280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 250 3300 0 0 {name=R12 w=0.5e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 3270 0 0 {name=l lab=e2}
C {lab_pin.sym} 250 3330 0 0 {name=l lab=d2}
T {0.9 kohm, a d2 unit weighs as much as a d1 unit} 270 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 2700 0 0 {name=C12 model=cap_cmim w=1.34e-6 l=1.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 2670 0 0 {name=l lab=d1}
C {lab_pin.sym} 500 2730 0 0 {name=l lab=s10}
T {cph0, 1.34 um, cph0 to cph4 trimmed at the slow corner for steps of at most 10 ps} 520 2720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2860 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2860 0 0 {name=l lab=cph0}
C {lab_pin.sym} 520 2830 0 1 {name=l lab=s10}
C {lab_pin.sym} 520 2860 0 1 {name=l lab=vss}
C {lab_pin.sym} 520 2890 0 1 {name=l lab=vss}
T {0.3 um per unit, small off junction} 520 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2860 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 2860 0 0 {name=l lab=cph0}
C {lab_pin.sym} 640 2830 0 1 {name=l lab=d1}
C {lab_pin.sym} 640 2860 0 1 {name=l lab=vdd}
C {lab_pin.sym} 640 2890 0 1 {name=l lab=s10}
T {ties the open plate to the rc node, so an unselected unit carries no charge history} 640 2930 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 2700 0 0 {name=C13 model=cap_cmim w=1.3e-6 l=1.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 2670 0 0 {name=l lab=d1}
C {lab_pin.sym} 900 2730 0 0 {name=l lab=s11}
T {half of cph1} 920 2720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2860 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2860 0 0 {name=l lab=cph1}
C {lab_pin.sym} 920 2830 0 1 {name=l lab=s11}
C {lab_pin.sym} 920 2860 0 1 {name=l lab=vss}
C {lab_pin.sym} 920 2890 0 1 {name=l lab=vss}
T {1 switch} 920 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 2860 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 2860 0 0 {name=l lab=cph1}
C {lab_pin.sym} 1040 2830 0 1 {name=l lab=d1}
C {lab_pin.sym} 1040 2860 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1040 2890 0 1 {name=l lab=s11}
T {as m42} 1040 2930 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 2700 0 0 {name=C14 model=cap_cmim w=1.28e-6 l=1.28e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1300 2670 0 0 {name=l lab=d1}
C {lab_pin.sym} 1300 2730 0 0 {name=l lab=s12}
T {half of cph2} 1320 2720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2860 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2860 0 0 {name=l lab=cph2}
C {lab_pin.sym} 1320 2830 0 1 {name=l lab=s12}
C {lab_pin.sym} 1320 2860 0 1 {name=l lab=vss}
C {lab_pin.sym} 1320 2890 0 1 {name=l lab=vss}
T {2 switches} 1320 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 2860 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 2860 0 0 {name=l lab=cph2}
C {lab_pin.sym} 1440 2830 0 1 {name=l lab=d1}
C {lab_pin.sym} 1440 2860 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1440 2890 0 1 {name=l lab=s12}
T {as m42} 1440 2930 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 2700 0 0 {name=C15 model=cap_cmim w=1.255e-6 l=1.255e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1700 2670 0 0 {name=l lab=d1}
C {lab_pin.sym} 1700 2730 0 0 {name=l lab=s13}
T {half of cph3} 1720 2720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2860 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 2860 0 0 {name=l lab=cph3}
C {lab_pin.sym} 1720 2830 0 1 {name=l lab=s13}
C {lab_pin.sym} 1720 2860 0 1 {name=l lab=vss}
C {lab_pin.sym} 1720 2890 0 1 {name=l lab=vss}
T {4 switches} 1720 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2860 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 2860 0 0 {name=l lab=cph3}
C {lab_pin.sym} 1840 2830 0 1 {name=l lab=d1}
C {lab_pin.sym} 1840 2860 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1840 2890 0 1 {name=l lab=s13}
T {as m42} 1840 2930 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2700 0 0 {name=C16 model=cap_cmim w=1.25e-6 l=1.25e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 2100 2670 0 0 {name=l lab=d1}
C {lab_pin.sym} 2100 2730 0 0 {name=l lab=s14}
T {half of cph4} 2120 2720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2860 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 2860 0 0 {name=l lab=cph4}
C {lab_pin.sym} 2120 2830 0 1 {name=l lab=s14}
C {lab_pin.sym} 2120 2860 0 1 {name=l lab=vss}
C {lab_pin.sym} 2120 2890 0 1 {name=l lab=vss}
T {8 switches} 2120 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 2860 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 2860 0 0 {name=l lab=cph4}
C {lab_pin.sym} 2240 2830 0 1 {name=l lab=d1}
C {lab_pin.sym} 2240 2860 0 1 {name=l lab=vdd}
C {lab_pin.sym} 2240 2890 0 1 {name=l lab=s14}
T {as m42} 2240 2930 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 3200 0 0 {name=C17 model=cap_cmim w=1.3e-6 l=1.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 3170 0 0 {name=l lab=d2}
C {lab_pin.sym} 500 3230 0 0 {name=l lab=s21}
T {half of cph1} 520 3220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3360 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3360 0 0 {name=l lab=cph1}
C {lab_pin.sym} 520 3330 0 1 {name=l lab=s21}
C {lab_pin.sym} 520 3360 0 1 {name=l lab=vss}
C {lab_pin.sym} 520 3390 0 1 {name=l lab=vss}
T {1 switch} 520 3400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3360 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 3360 0 0 {name=l lab=cph1}
C {lab_pin.sym} 640 3330 0 1 {name=l lab=d2}
C {lab_pin.sym} 640 3360 0 1 {name=l lab=vdd}
C {lab_pin.sym} 640 3390 0 1 {name=l lab=s21}
T {as m42} 640 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 3200 0 0 {name=C18 model=cap_cmim w=1.28e-6 l=1.28e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 900 3170 0 0 {name=l lab=d2}
C {lab_pin.sym} 900 3230 0 0 {name=l lab=s22}
T {half of cph2} 920 3220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3360 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 3360 0 0 {name=l lab=cph2}
C {lab_pin.sym} 920 3330 0 1 {name=l lab=s22}
C {lab_pin.sym} 920 3360 0 1 {name=l lab=vss}
C {lab_pin.sym} 920 3390 0 1 {name=l lab=vss}
T {2 switches} 920 3400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 3360 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 3360 0 0 {name=l lab=cph2}
C {lab_pin.sym} 1040 3330 0 1 {name=l lab=d2}
C {lab_pin.sym} 1040 3360 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1040 3390 0 1 {name=l lab=s22}
T {as m42} 1040 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 3200 0 0 {name=C19 model=cap_cmim w=1.255e-6 l=1.255e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1300 3170 0 0 {name=l lab=d2}
C {lab_pin.sym} 1300 3230 0 0 {name=l lab=s23}
T {half of cph3} 1320 3220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3360 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3360 0 0 {name=l lab=cph3}
C {lab_pin.sym} 1320 3330 0 1 {name=l lab=s23}
C {lab_pin.sym} 1320 3360 0 1 {name=l lab=vss}
C {lab_pin.sym} 1320 3390 0 1 {name=l lab=vss}
T {4 switches} 1320 3400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 3360 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 3360 0 0 {name=l lab=cph3}
C {lab_pin.sym} 1440 3330 0 1 {name=l lab=d2}
C {lab_pin.sym} 1440 3360 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1440 3390 0 1 {name=l lab=s23}
T {as m42} 1440 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 3200 0 0 {name=C20 model=cap_cmim w=1.25e-6 l=1.25e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1700 3170 0 0 {name=l lab=d2}
C {lab_pin.sym} 1700 3230 0 0 {name=l lab=s24}
T {half of cph4} 1720 3220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 3360 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 3360 0 0 {name=l lab=cph4}
C {lab_pin.sym} 1720 3330 0 1 {name=l lab=s24}
C {lab_pin.sym} 1720 3360 0 1 {name=l lab=vss}
C {lab_pin.sym} 1720 3390 0 1 {name=l lab=vss}
T {8 switches} 1720 3400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 3360 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 3360 0 0 {name=l lab=cph4}
C {lab_pin.sym} 1840 3330 0 1 {name=l lab=d2}
C {lab_pin.sym} 1840 3360 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1840 3390 0 1 {name=l lab=s24}
T {as m42} 1840 3430 0 0 0.15 0.15 {}
T {clk_cal driver} 0 3820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3940 0 0 {name=M59 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3940 0 0 {name=l lab=d2}
C {lab_pin.sym} 20 3910 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 3940 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 3970 0 1 {name=l lab=b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4060 0 0 {name=M60 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4060 0 0 {name=l lab=d2}
C {lab_pin.sym} 20 4030 0 1 {name=l lab=b1}
C {lab_pin.sym} 20 4060 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 4090 0 1 {name=l lab=vss}
T {sharpens the rc edge, fanout 4} 50 3980 0 0 0.15 0.15 {}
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
T {100 ff of clkmux cal inputs in about 50 ps} 450 3980 0 0 0.15 0.15 {}
T {differential stage, each output from both inputs} 0 4160 0 0 0.25 0.25 {}
T {two self-biased complementary amplifiers: the output inverter takes one input and the bias inverter the other, whose output sets both tails} 0 4200 0 0 0.2 0.2 {}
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
T {output inverter, 0.6 and 0.45 um2 gates, sized for mismatch against the ip slope} 50 4560 0 0 0.15 0.15 {}
T {bias inverter, equal to m63 m64 so both inputs see the same load} 450 4560 0 0 0.15 0.15 {}
T {tails, wide so the input devices set the gain} 850 4300 0 0 0.15 0.15 {}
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
T {as m63 to m68 with ip and in swapped} 50 5060 0 0 0.15 0.15 {}
T {cross-coupled inverters at the predriver outputs} 0 5400 0 0 0.25 0.25 {}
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
T {quarter of m9 m10, ties each clk_i edge to the opposite clk_ib edge, which narrows the duty cycle spread from mismatch by about a third for about 10 ps of delay} 50 5740 0 0 0.15 0.15 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=clk_data}
C {ipin.sym} -600 40 0 0 {name=p2 lab=clk_cal}
C {ipin.sym} -600 80 0 0 {name=p3 lab=cal}
C {ipin.sym} -600 120 0 0 {name=p4 lab=late0}
C {ipin.sym} -600 160 0 0 {name=p5 lab=late1}
C {ipin.sym} -600 200 0 0 {name=p6 lab=late2}
C {ipin.sym} -600 240 0 0 {name=p7 lab=late3}
C {ipin.sym} -600 280 0 0 {name=p8 lab=late4}
C {ipin.sym} -600 320 0 0 {name=p9 lab=late5}
C {ipin.sym} -600 360 0 0 {name=p10 lab=late6}
C {opin.sym} -600 400 0 0 {name=p11 lab=clk_s}
C {opin.sym} -600 440 0 0 {name=p12 lab=clk_late}
C {iopin.sym} -600 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -600 520 0 0 {name=p14 lab=vss}
T {clock select, both inputs see the same nand path} 0 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l lab=cal}
C {lab_pin.sym} -20 60 0 0 {name=l lab=cal}
C {lab_pin.sym} 20 -90 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l lab=calb}
C {lab_pin.sym} 20 30 0 1 {name=l lab=calb}
C {lab_pin.sym} 20 60 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l lab=vss}
T {static select, small} 50 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -60 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -60 0 0 {name=l lab=clk_data}
C {lab_pin.sym} 420 -90 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 -30 0 1 {name=l lab=ma}
C {lab_pin.sym} 500 -60 0 0 {name=l lab=calb}
C {lab_pin.sym} 540 -90 0 1 {name=l lab=vdd}
C {lab_pin.sym} 540 -60 0 1 {name=l lab=vdd}
C {lab_pin.sym} 540 -30 0 1 {name=l lab=ma}
C {lab_pin.sym} 420 30 0 1 {name=l lab=ma}
C {lab_pin.sym} 380 60 0 0 {name=l lab=clk_data}
C {lab_pin.sym} 420 60 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 90 0 1 {name=l lab=nsa}
C {lab_pin.sym} 420 150 0 1 {name=l lab=nsa}
C {lab_pin.sym} 380 180 0 0 {name=l lab=calb}
C {lab_pin.sym} 420 180 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 210 0 1 {name=l lab=vss}
T {nand with the clock on the top nmos, 1 um keeps the clk_data load near 3 ff} 570 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -60 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -60 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -60 0 0 {name=l lab=clk_cal}
C {lab_pin.sym} 920 -90 0 1 {name=l lab=vdd}
C {lab_pin.sym} 920 -60 0 1 {name=l lab=vdd}
C {lab_pin.sym} 920 -30 0 1 {name=l lab=mb}
C {lab_pin.sym} 1000 -60 0 0 {name=l lab=cal}
C {lab_pin.sym} 1040 -90 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1040 -60 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1040 -30 0 1 {name=l lab=mb}
C {lab_pin.sym} 920 30 0 1 {name=l lab=mb}
C {lab_pin.sym} 880 60 0 0 {name=l lab=clk_cal}
C {lab_pin.sym} 920 60 0 1 {name=l lab=vss}
C {lab_pin.sym} 920 90 0 1 {name=l lab=nsb}
C {lab_pin.sym} 920 150 0 1 {name=l lab=nsb}
C {lab_pin.sym} 880 180 0 0 {name=l lab=cal}
C {lab_pin.sym} 920 180 0 1 {name=l lab=vss}
C {lab_pin.sym} 920 210 0 1 {name=l lab=vss}
T {as m3 to m6} 1070 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -60 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -60 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 180 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -60 0 0 {name=l lab=ma}
C {lab_pin.sym} 1420 -90 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1420 -60 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1420 -30 0 1 {name=l lab=y}
C {lab_pin.sym} 1500 -60 0 0 {name=l lab=mb}
C {lab_pin.sym} 1540 -90 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1540 -60 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1540 -30 0 1 {name=l lab=y}
C {lab_pin.sym} 1420 30 0 1 {name=l lab=y}
C {lab_pin.sym} 1380 60 0 0 {name=l lab=ma}
C {lab_pin.sym} 1420 60 0 1 {name=l lab=vss}
C {lab_pin.sym} 1420 90 0 1 {name=l lab=nsy}
C {lab_pin.sym} 1420 150 0 1 {name=l lab=nsy}
C {lab_pin.sym} 1380 180 0 0 {name=l lab=mb}
C {lab_pin.sym} 1420 180 0 1 {name=l lab=vss}
C {lab_pin.sym} 1420 210 0 1 {name=l lab=vss}
T {2 um pull-ups, about fanout 4 into m15 m16} 1570 0 0 0 0.15 0.15 {}
T {two 1 um stacks with the inputs in opposite order, so ma and mb see the same delay} 1570 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 60 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 180 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l lab=y}
C {lab_pin.sym} 1680 60 0 0 {name=l lab=mb}
C {lab_pin.sym} 1720 60 0 1 {name=l lab=vss}
C {lab_pin.sym} 1720 90 0 1 {name=l lab=nsy2}
C {lab_pin.sym} 1720 150 0 1 {name=l lab=nsy2}
C {lab_pin.sym} 1680 180 0 0 {name=l lab=ma}
C {lab_pin.sym} 1720 180 0 1 {name=l lab=vss}
C {lab_pin.sym} 1720 210 0 1 {name=l lab=vss}
T {clk_s driver} 0 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=M15 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=M16 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 460 0 0 {name=l lab=y}
C {lab_pin.sym} -20 580 0 0 {name=l lab=y}
C {lab_pin.sym} 20 430 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 460 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 490 0 1 {name=l lab=s1}
C {lab_pin.sym} 20 550 0 1 {name=l lab=s1}
C {lab_pin.sym} 20 580 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 610 0 1 {name=l lab=vss}
T {predriver, fanout 4 into m17 m18} 50 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 460 0 0 {name=M17 l=0.13u w=27.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 580 0 0 {name=M18 l=0.13u w=11u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 460 0 0 {name=l lab=s1}
C {lab_pin.sym} 380 580 0 0 {name=l lab=s1}
C {lab_pin.sym} 420 430 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 460 0 1 {name=l lab=vdd}
C {lab_pin.sym} 420 490 0 1 {name=l lab=clk_s}
C {lab_pin.sym} 420 550 0 1 {name=l lab=clk_s}
C {lab_pin.sym} 420 580 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 610 0 1 {name=l lab=vss}
T {80 ff of slicer and dac clocks under 50 ps} 450 500 0 0 0.15 0.15 {}
T {late clock, a second y nand with r1 in its pull-up, fast reset through m20 m30} 0 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=M19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 860 0 0 {name=M29 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 860 0 0 {name=l lab=ma}
C {lab_pin.sym} 20 830 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 860 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 890 0 1 {name=l lab=xr}
C {lab_pin.sym} 100 860 0 0 {name=l lab=mb}
C {lab_pin.sym} 140 830 0 1 {name=l lab=vdd}
C {lab_pin.sym} 140 860 0 1 {name=l lab=vdd}
C {lab_pin.sym} 140 890 0 1 {name=l lab=xr}
C {lab_pin.sym} -20 980 0 0 {name=l lab=ma}
C {lab_pin.sym} 20 950 0 1 {name=l lab=x}
C {lab_pin.sym} 20 980 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 1010 0 1 {name=l lab=nsl}
C {lab_pin.sym} -20 1100 0 0 {name=l lab=mb}
C {lab_pin.sym} 20 1070 0 1 {name=l lab=nsl}
C {lab_pin.sym} 20 1100 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 1130 0 1 {name=l lab=vss}
T {p well below r1} 160 900 0 0 0.15 0.15 {}
T {resets x within the low half at coarse code 15} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 250 920 0 0 {name=R1 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 890 0 0 {name=l lab=xr}
C {lab_pin.sym} 250 950 0 0 {name=l lab=x}
T {6 kohm, sets the step with the unit cap} 270 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 820 0 0 {name=C1 model=cap_cmim w=1.3e-6 l=1.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 790 0 0 {name=l lab=x}
C {lab_pin.sym} 400 850 0 0 {name=l lab=s0}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 980 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 950 0 1 {name=l lab=s0}
C {lab_pin.sym} 380 980 0 0 {name=l lab=late3}
C {lab_pin.sym} 420 980 0 1 {name=l lab=vss}
C {lab_pin.sym} 420 1010 0 1 {name=l lab=vss}
T {unit, about 2.7 ff, small enough that code 15 rises inside the half period at ss -40 c 1.14 v} 420 840 0 0 0.15 0.15 {}
T {0.3 um per unit keeps the off junction small} 420 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 820 0 0 {name=C2 model=cap_cmim w=1.3e-6 l=1.3e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 600 790 0 0 {name=l lab=x}
C {lab_pin.sym} 600 850 0 0 {name=l lab=s1x}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 980 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 950 0 1 {name=l lab=s1x}
C {lab_pin.sym} 580 980 0 0 {name=l lab=late4}
C {lab_pin.sym} 620 980 0 1 {name=l lab=vss}
C {lab_pin.sym} 620 1010 0 1 {name=l lab=vss}
T {2 units} 620 840 0 0 0.15 0.15 {}
T {2 switches} 620 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 820 0 0 {name=C3 model=cap_cmim w=1.3e-6 l=1.3e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 800 790 0 0 {name=l lab=x}
C {lab_pin.sym} 800 850 0 0 {name=l lab=s2x}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 980 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 950 0 1 {name=l lab=s2x}
C {lab_pin.sym} 780 980 0 0 {name=l lab=late5}
C {lab_pin.sym} 820 980 0 1 {name=l lab=vss}
C {lab_pin.sym} 820 1010 0 1 {name=l lab=vss}
T {4 units} 820 840 0 0 0.15 0.15 {}
T {4 switches} 820 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 820 0 0 {name=C4 model=cap_cmim w=1.3e-6 l=1.3e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1000 790 0 0 {name=l lab=x}
C {lab_pin.sym} 1000 850 0 0 {name=l lab=s3x}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 980 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 950 0 1 {name=l lab=s3x}
C {lab_pin.sym} 980 980 0 0 {name=l lab=late6}
C {lab_pin.sym} 1020 980 0 1 {name=l lab=vss}
C {lab_pin.sym} 1020 1010 0 1 {name=l lab=vss}
T {8 units} 1020 840 0 0 0.15 0.15 {}
T {8 switches} 1020 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 820 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 820 0 0 {name=l lab=late3}
C {lab_pin.sym} 510 790 0 1 {name=l lab=x}
C {lab_pin.sym} 510 820 0 1 {name=l lab=vdd}
C {lab_pin.sym} 510 850 0 1 {name=l lab=s0}
T {ties the open plate to x, so an unselected unit carries no charge history} 400 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 690 820 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 820 0 0 {name=l lab=late4}
C {lab_pin.sym} 710 790 0 1 {name=l lab=x}
C {lab_pin.sym} 710 820 0 1 {name=l lab=vdd}
C {lab_pin.sym} 710 850 0 1 {name=l lab=s1x}
T {as m33} 650 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 820 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 820 0 0 {name=l lab=late5}
C {lab_pin.sym} 910 790 0 1 {name=l lab=x}
C {lab_pin.sym} 910 820 0 1 {name=l lab=vdd}
C {lab_pin.sym} 910 850 0 1 {name=l lab=s2x}
T {as m33} 850 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1090 820 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 820 0 0 {name=l lab=late6}
C {lab_pin.sym} 1110 790 0 1 {name=l lab=x}
C {lab_pin.sym} 1110 820 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1110 850 0 1 {name=l lab=s3x}
T {as m33} 1050 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 860 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 980 0 0 {name=M26 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 860 0 0 {name=l lab=x}
C {lab_pin.sym} 1280 980 0 0 {name=l lab=x}
C {lab_pin.sym} 1320 830 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1320 860 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1320 890 0 1 {name=l lab=la}
C {lab_pin.sym} 1320 950 0 1 {name=l lab=la}
C {lab_pin.sym} 1320 980 0 1 {name=l lab=vss}
C {lab_pin.sym} 1320 1010 0 1 {name=l lab=vss}
T {small, keeps the fixed load on x low} 1350 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 860 0 0 {name=M27 l=0.13u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 980 0 0 {name=M28 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 860 0 0 {name=l lab=la}
C {lab_pin.sym} 1680 980 0 0 {name=l lab=la}
C {lab_pin.sym} 1720 830 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1720 860 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1720 890 0 1 {name=l lab=clk_late}
C {lab_pin.sym} 1720 950 0 1 {name=l lab=clk_late}
C {lab_pin.sym} 1720 980 0 1 {name=l lab=vss}
C {lab_pin.sym} 1720 1010 0 1 {name=l lab=vss}
T {30 ff of pd flip-flop clocks} 1750 900 0 0 0.15 0.15 {}
T {fine late steps, mos caps switched onto xr above r1} 0 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1480 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1360 0 0 {name=l lab=late0}
C {lab_pin.sym} -20 1480 0 0 {name=l lab=late0}
C {lab_pin.sym} 20 1330 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 1360 0 1 {name=l lab=vdd}
C {lab_pin.sym} 20 1390 0 1 {name=l lab=fb0}
C {lab_pin.sym} 20 1450 0 1 {name=l lab=fb0}
C {lab_pin.sym} 20 1480 0 1 {name=l lab=vss}
C {lab_pin.sym} 20 1510 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1360 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 1360 0 0 {name=l lab=late0}
C {lab_pin.sym} 270 1330 0 1 {name=l lab=xr}
C {lab_pin.sym} 270 1360 0 1 {name=l lab=vss}
C {lab_pin.sym} 270 1390 0 1 {name=l lab=g0}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1480 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 1480 0 0 {name=l lab=g0}
C {lab_pin.sym} 270 1450 0 1 {name=l lab=vss}
C {lab_pin.sym} 270 1480 0 1 {name=l lab=vss}
C {lab_pin.sym} 270 1510 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1420 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1420 0 0 {name=l lab=fb0}
C {lab_pin.sym} 520 1390 0 1 {name=l lab=g0}
C {lab_pin.sym} 520 1420 0 1 {name=l lab=vss}
C {lab_pin.sym} 520 1450 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1360 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1480 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1360 0 0 {name=l lab=late1}
C {lab_pin.sym} 780 1480 0 0 {name=l lab=late1}
C {lab_pin.sym} 820 1330 0 1 {name=l lab=vdd}
C {lab_pin.sym} 820 1360 0 1 {name=l lab=vdd}
C {lab_pin.sym} 820 1390 0 1 {name=l lab=fb1}
C {lab_pin.sym} 820 1450 0 1 {name=l lab=fb1}
C {lab_pin.sym} 820 1480 0 1 {name=l lab=vss}
C {lab_pin.sym} 820 1510 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 1360 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 1360 0 0 {name=l lab=late1}
C {lab_pin.sym} 1070 1330 0 1 {name=l lab=xr}
C {lab_pin.sym} 1070 1360 0 1 {name=l lab=vss}
C {lab_pin.sym} 1070 1390 0 1 {name=l lab=g1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 1480 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 1480 0 0 {name=l lab=g1}
C {lab_pin.sym} 1070 1450 0 1 {name=l lab=vss}
C {lab_pin.sym} 1070 1480 0 1 {name=l lab=vss}
C {lab_pin.sym} 1070 1510 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1420 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1420 0 0 {name=l lab=fb1}
C {lab_pin.sym} 1320 1390 0 1 {name=l lab=g1}
C {lab_pin.sym} 1320 1420 0 1 {name=l lab=vss}
C {lab_pin.sym} 1320 1450 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1360 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1480 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1360 0 0 {name=l lab=late2}
C {lab_pin.sym} 1580 1480 0 0 {name=l lab=late2}
C {lab_pin.sym} 1620 1330 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1620 1360 0 1 {name=l lab=vdd}
C {lab_pin.sym} 1620 1390 0 1 {name=l lab=fb2}
C {lab_pin.sym} 1620 1450 0 1 {name=l lab=fb2}
C {lab_pin.sym} 1620 1480 0 1 {name=l lab=vss}
C {lab_pin.sym} 1620 1510 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 1360 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 1360 0 0 {name=l lab=late2}
C {lab_pin.sym} 1870 1330 0 1 {name=l lab=xr}
C {lab_pin.sym} 1870 1360 0 1 {name=l lab=vss}
C {lab_pin.sym} 1870 1390 0 1 {name=l lab=g2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 1480 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 1480 0 0 {name=l lab=g2}
C {lab_pin.sym} 1870 1450 0 1 {name=l lab=vss}
C {lab_pin.sym} 1870 1480 0 1 {name=l lab=vss}
C {lab_pin.sym} 1870 1510 0 1 {name=l lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1420 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1420 0 0 {name=l lab=fb2}
C {lab_pin.sym} 2120 1390 0 1 {name=l lab=g2}
C {lab_pin.sym} 2120 1420 0 1 {name=l lab=vss}
C {lab_pin.sym} 2120 1450 0 1 {name=l lab=vss}
T {minimum inverter, static} 50 1540 0 0 0.15 0.15 {}
T {0.3 um switch, its junction is all that xr sees with the bit low} 300 1300 0 0 0.15 0.15 {}
T {minimum gate, about 2.6 ps a step at typical; on x the switch junctions alone gave 5 ps} 300 1540 0 0 0.15 0.15 {}
T {holds the open gate at vss, so it carries no charge history} 550 1470 0 0 0.15 0.15 {}
T {2 and 4 cells} 1100 1540 0 0 0.15 0.15 {}

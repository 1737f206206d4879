v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {en = cal or (track and sel), held off while clr is high} 160 -820 0 0 0.3 0.3 {}
T {open = nor(op, on), transparent while clk_late is low} 160 -120 0 0 0.3 0.3 {}
T {flag set stacks} 1160 -820 0 0 0.3 0.3 {}
T {sticky flags: x pulled low by its stack sets, clr clears} 1660 -820 0 0 0.3 0.3 {}
C {ipin.sym} 40 -700 0 0 {name=p1 lab=op}
C {ipin.sym} 40 -670 0 0 {name=p2 lab=on}
C {ipin.sym} 40 -640 0 0 {name=p3 lab=clk_late}
C {ipin.sym} 40 -610 0 0 {name=p4 lab=cal}
C {ipin.sym} 40 -580 0 0 {name=p5 lab=track}
C {ipin.sym} 40 -550 0 0 {name=p6 lab=sel}
C {ipin.sym} 40 -520 0 0 {name=p7 lab=clr}
C {opin.sym} 40 -490 0 0 {name=p8 lab=up}
C {opin.sym} 40 -460 0 0 {name=p9 lab=dn}
C {opin.sym} 40 -430 0 0 {name=p10 lab=lateup}
C {opin.sym} 40 -400 0 0 {name=p11 lab=latedn}
C {iopin.sym} 40 -370 0 1 {name=p12 lab=vdd}
C {iopin.sym} 40 -340 0 1 {name=p13 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static input, near minimum} 270 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -730 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -700 0 0 {name=l2 lab=cal}
C {lab_pin.sym} 220 -670 0 1 {name=l3 lab=ey}
C {lab_pin.sym} 220 -700 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP1} 270 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -590 0 1 {name=l5 lab=ey}
C {lab_pin.sym} 180 -560 0 0 {name=l6 lab=track}
C {lab_pin.sym} 220 -530 0 1 {name=l7 lab=enb}
C {lab_pin.sym} 220 -560 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -560 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sel moves every bit in track, settles in the reset half} 470 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -590 0 1 {name=l9 lab=ey}
C {lab_pin.sym} 380 -560 0 0 {name=l10 lab=sel}
C {lab_pin.sym} 420 -530 0 1 {name=l11 lab=enb}
C {lab_pin.sym} 420 -560 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -420 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, single device} 470 -440 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -450 0 1 {name=l13 lab=enb}
C {lab_pin.sym} 380 -420 0 0 {name=l14 lab=cal}
C {lab_pin.sym} 420 -390 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 -420 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -420 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two in series, twice MN1} 270 -440 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -450 0 1 {name=l17 lab=enb}
C {lab_pin.sym} 180 -420 0 0 {name=l18 lab=track}
C {lab_pin.sym} 220 -390 0 1 {name=l19 lab=ex}
C {lab_pin.sym} 220 -420 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -280 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN2} 270 -300 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -310 0 1 {name=l21 lab=ex}
C {lab_pin.sym} 180 -280 0 0 {name=l22 lab=sel}
C {lab_pin.sym} 220 -250 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 220 -280 0 1 {name=l24 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nor pull-up, two in series} 670 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -730 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -700 0 0 {name=l26 lab=clr}
C {lab_pin.sym} 620 -670 0 1 {name=l27 lab=pen}
C {lab_pin.sym} 620 -700 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -560 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP4} 670 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -590 0 1 {name=l29 lab=pen}
C {lab_pin.sym} 580 -560 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 620 -530 0 1 {name=l31 lab=en}
C {lab_pin.sym} 620 -560 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -420 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 670 -440 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -450 0 1 {name=l33 lab=en}
C {lab_pin.sym} 580 -420 0 0 {name=l34 lab=clr}
C {lab_pin.sym} 620 -390 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 -420 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -420 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 870 -440 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -450 0 1 {name=l37 lab=en}
C {lab_pin.sym} 780 -420 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 820 -390 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 -420 0 1 {name=l40 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {local clk_late inverter, light load} 1070 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -730 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 980 -700 0 0 {name=l42 lab=clk_late}
C {lab_pin.sym} 1020 -670 0 1 {name=l43 lab=clk_lateb}
C {lab_pin.sym} 1020 -700 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -560 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1070 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -590 0 1 {name=l45 lab=clk_lateb}
C {lab_pin.sym} 980 -560 0 0 {name=l46 lab=clk_late}
C {lab_pin.sym} 1020 -530 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1020 -560 0 1 {name=l48 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP7 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {three in series, open rises after reset, not timed} 270 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l50 lab=clk_late}
C {lab_pin.sym} 220 30 0 1 {name=l51 lab=po1}
C {lab_pin.sym} 220 0 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 140 0 0 {name=MP8 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP7} 270 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 110 0 1 {name=l53 lab=po1}
C {lab_pin.sym} 180 140 0 0 {name=l54 lab=op}
C {lab_pin.sym} 220 170 0 1 {name=l55 lab=po2}
C {lab_pin.sym} 220 140 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 280 0 0 {name=MP9 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP7} 270 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 250 0 1 {name=l57 lab=po2}
C {lab_pin.sym} 180 280 0 0 {name=l58 lab=on}
C {lab_pin.sym} 220 310 0 1 {name=l59 lab=open}
C {lab_pin.sym} 220 280 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=MN7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {early decision pulls open down before clk_late} 270 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 390 0 1 {name=l61 lab=open}
C {lab_pin.sym} 180 420 0 0 {name=l62 lab=op}
C {lab_pin.sym} 220 450 0 1 {name=l63 lab=no1}
C {lab_pin.sym} 220 420 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=MN8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN7} 470 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 390 0 1 {name=l65 lab=open}
C {lab_pin.sym} 380 420 0 0 {name=l66 lab=on}
C {lab_pin.sym} 420 450 0 1 {name=l67 lab=no1}
C {lab_pin.sym} 420 420 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 560 0 0 {name=MN9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN7} 270 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 530 0 1 {name=l69 lab=no1}
C {lab_pin.sym} 180 560 0 0 {name=l70 lab=clk_lateb}
C {lab_pin.sym} 220 590 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 220 560 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper inverter, minimum} 670 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l74 lab=open}
C {lab_pin.sym} 620 30 0 1 {name=l75 lab=decided}
C {lab_pin.sym} 620 0 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 140 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 670 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 110 0 1 {name=l77 lab=decided}
C {lab_pin.sym} 580 140 0 0 {name=l78 lab=open}
C {lab_pin.sym} 620 170 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 620 140 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked keeper, on only while clk_late is high} 870 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l82 lab=decided}
C {lab_pin.sym} 820 30 0 1 {name=l83 lab=pk}
C {lab_pin.sym} 820 0 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 140 0 0 {name=MP12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 870 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 110 0 1 {name=l85 lab=pk}
C {lab_pin.sym} 780 140 0 0 {name=l86 lab=clk_lateb}
C {lab_pin.sym} 820 170 0 1 {name=l87 lab=open}
C {lab_pin.sym} 820 140 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 280 0 0 {name=MN11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 870 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 250 0 1 {name=l89 lab=open}
C {lab_pin.sym} 780 280 0 0 {name=l90 lab=clk_late}
C {lab_pin.sym} 820 310 0 1 {name=l91 lab=nk}
C {lab_pin.sym} 820 280 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 420 0 0 {name=MN12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 870 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 390 0 1 {name=l93 lab=nk}
C {lab_pin.sym} 780 420 0 0 {name=l94 lab=decided}
C {lab_pin.sym} 820 450 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 820 420 0 1 {name=l96 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -700 0 0 {name=MN13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {beats the weak flag pull-up, light op load} 1270 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -730 0 1 {name=l97 lab=xup}
C {lab_pin.sym} 1180 -700 0 0 {name=l98 lab=op}
C {lab_pin.sym} 1220 -670 0 1 {name=l99 lab=com}
C {lab_pin.sym} 1220 -700 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -700 0 0 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN13} 1470 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -730 0 1 {name=l101 lab=xdn}
C {lab_pin.sym} 1380 -700 0 0 {name=l102 lab=on}
C {lab_pin.sym} 1420 -670 0 1 {name=l103 lab=com}
C {lab_pin.sym} 1420 -700 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -420 0 0 {name=MN15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shared by a fired and a late path at once} 1270 -440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -450 0 1 {name=l105 lab=com}
C {lab_pin.sym} 1180 -420 0 0 {name=l106 lab=en}
C {lab_pin.sym} 1220 -390 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1220 -420 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four in series, set within 100 ps of op} 1270 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l109 lab=xlu}
C {lab_pin.sym} 1180 0 0 0 {name=l110 lab=op}
C {lab_pin.sym} 1220 30 0 1 {name=l111 lab=late1}
C {lab_pin.sym} 1220 0 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN16} 1470 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -30 0 1 {name=l113 lab=xld}
C {lab_pin.sym} 1380 0 0 0 {name=l114 lab=on}
C {lab_pin.sym} 1420 30 0 1 {name=l115 lab=late1}
C {lab_pin.sym} 1420 0 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 140 0 0 {name=MN18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN16} 1270 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 110 0 1 {name=l117 lab=late1}
C {lab_pin.sym} 1180 140 0 0 {name=l118 lab=clk_late}
C {lab_pin.sym} 1220 170 0 1 {name=l119 lab=late2}
C {lab_pin.sym} 1220 140 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 280 0 0 {name=MN19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN16} 1270 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 250 0 1 {name=l121 lab=late2}
C {lab_pin.sym} 1180 280 0 0 {name=l122 lab=open}
C {lab_pin.sym} 1220 310 0 1 {name=l123 lab=com}
C {lab_pin.sym} 1220 280 0 1 {name=l124 lab=vss}

T {up} 1700 -770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -700 0 0 {name=MP13 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long, loses to the set stack} 1770 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 -730 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1680 -700 0 0 {name=l126 lab=yup}
C {lab_pin.sym} 1720 -670 0 1 {name=l127 lab=xup}
C {lab_pin.sym} 1720 -700 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -560 0 0 {name=MN20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1770 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 -590 0 1 {name=l129 lab=xup}
C {lab_pin.sym} 1680 -560 0 0 {name=l130 lab=yup}
C {lab_pin.sym} 1720 -530 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1720 -560 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -700 0 0 {name=MP14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {loses to the clear device} 1970 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 -730 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1880 -700 0 0 {name=l134 lab=xup}
C {lab_pin.sym} 1920 -670 0 1 {name=l135 lab=yup}
C {lab_pin.sym} 1920 -700 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -560 0 0 {name=MN21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1970 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 -590 0 1 {name=l137 lab=yup}
C {lab_pin.sym} 1880 -560 0 0 {name=l138 lab=xup}
C {lab_pin.sym} 1920 -530 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1920 -560 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -420 0 0 {name=MN22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clear, beats MP14} 1970 -440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 -450 0 1 {name=l141 lab=yup}
C {lab_pin.sym} 1880 -420 0 0 {name=l142 lab=clr}
C {lab_pin.sym} 1920 -390 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1920 -420 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -700 0 0 {name=MP15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives 20 fF of wire to the synchroniser in 0.5 ns} 2170 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -730 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2080 -700 0 0 {name=l146 lab=xup}
C {lab_pin.sym} 2120 -670 0 1 {name=l147 lab=up}
C {lab_pin.sym} 2120 -700 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -560 0 0 {name=MN23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP15} 2170 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -590 0 1 {name=l149 lab=up}
C {lab_pin.sym} 2080 -560 0 0 {name=l150 lab=xup}
C {lab_pin.sym} 2120 -530 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2120 -560 0 1 {name=l152 lab=vss}

T {dn} 1700 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=MP16 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP13} 1770 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 -230 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1680 -200 0 0 {name=l154 lab=ydn}
C {lab_pin.sym} 1720 -170 0 1 {name=l155 lab=xdn}
C {lab_pin.sym} 1720 -200 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -60 0 0 {name=MN24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1770 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 -90 0 1 {name=l157 lab=xdn}
C {lab_pin.sym} 1680 -60 0 0 {name=l158 lab=ydn}
C {lab_pin.sym} 1720 -30 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1720 -60 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=MP17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP14} 1970 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 -230 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1880 -200 0 0 {name=l162 lab=xdn}
C {lab_pin.sym} 1920 -170 0 1 {name=l163 lab=ydn}
C {lab_pin.sym} 1920 -200 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -60 0 0 {name=MN25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1970 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 -90 0 1 {name=l165 lab=ydn}
C {lab_pin.sym} 1880 -60 0 0 {name=l166 lab=xdn}
C {lab_pin.sym} 1920 -30 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1920 -60 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 80 0 0 {name=MN26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN22} 1970 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 50 0 1 {name=l169 lab=ydn}
C {lab_pin.sym} 1880 80 0 0 {name=l170 lab=clr}
C {lab_pin.sym} 1920 110 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1920 80 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MP18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP15} 2170 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -230 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 2080 -200 0 0 {name=l174 lab=xdn}
C {lab_pin.sym} 2120 -170 0 1 {name=l175 lab=dn}
C {lab_pin.sym} 2120 -200 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -60 0 0 {name=MN27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP18} 2170 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -90 0 1 {name=l177 lab=dn}
C {lab_pin.sym} 2080 -60 0 0 {name=l178 lab=xdn}
C {lab_pin.sym} 2120 -30 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2120 -60 0 1 {name=l180 lab=vss}

T {lateup} 1700 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 300 0 0 {name=MP19 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP13} 1770 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 270 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1680 300 0 0 {name=l182 lab=ylu}
C {lab_pin.sym} 1720 330 0 1 {name=l183 lab=xlu}
C {lab_pin.sym} 1720 300 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 440 0 0 {name=MN28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1770 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 410 0 1 {name=l185 lab=xlu}
C {lab_pin.sym} 1680 440 0 0 {name=l186 lab=ylu}
C {lab_pin.sym} 1720 470 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1720 440 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 300 0 0 {name=MP20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP14} 1970 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 270 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1880 300 0 0 {name=l190 lab=xlu}
C {lab_pin.sym} 1920 330 0 1 {name=l191 lab=ylu}
C {lab_pin.sym} 1920 300 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 440 0 0 {name=MN29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1970 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 410 0 1 {name=l193 lab=ylu}
C {lab_pin.sym} 1880 440 0 0 {name=l194 lab=xlu}
C {lab_pin.sym} 1920 470 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 1920 440 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 580 0 0 {name=MN30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN22} 1970 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 550 0 1 {name=l197 lab=ylu}
C {lab_pin.sym} 1880 580 0 0 {name=l198 lab=clr}
C {lab_pin.sym} 1920 610 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1920 580 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MP21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP15} 2170 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 270 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 2080 300 0 0 {name=l202 lab=xlu}
C {lab_pin.sym} 2120 330 0 1 {name=l203 lab=lateup}
C {lab_pin.sym} 2120 300 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 440 0 0 {name=MN31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP21} 2170 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 410 0 1 {name=l205 lab=lateup}
C {lab_pin.sym} 2080 440 0 0 {name=l206 lab=xlu}
C {lab_pin.sym} 2120 470 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2120 440 0 1 {name=l208 lab=vss}

T {latedn} 1700 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 800 0 0 {name=MP22 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP13} 1770 780 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 770 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1680 800 0 0 {name=l210 lab=yld}
C {lab_pin.sym} 1720 830 0 1 {name=l211 lab=xld}
C {lab_pin.sym} 1720 800 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 940 0 0 {name=MN32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1770 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 910 0 1 {name=l213 lab=xld}
C {lab_pin.sym} 1680 940 0 0 {name=l214 lab=yld}
C {lab_pin.sym} 1720 970 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1720 940 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 800 0 0 {name=MP23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP14} 1970 780 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 770 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1880 800 0 0 {name=l218 lab=xld}
C {lab_pin.sym} 1920 830 0 1 {name=l219 lab=yld}
C {lab_pin.sym} 1920 800 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 940 0 0 {name=MN33 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1970 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 910 0 1 {name=l221 lab=yld}
C {lab_pin.sym} 1880 940 0 0 {name=l222 lab=xld}
C {lab_pin.sym} 1920 970 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1920 940 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1080 0 0 {name=MN34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN22} 1970 1060 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 1050 0 1 {name=l225 lab=yld}
C {lab_pin.sym} 1880 1080 0 0 {name=l226 lab=clr}
C {lab_pin.sym} 1920 1110 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1920 1080 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MP24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP15} 2170 780 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 770 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 2080 800 0 0 {name=l230 lab=xld}
C {lab_pin.sym} 2120 830 0 1 {name=l231 lab=latedn}
C {lab_pin.sym} 2120 800 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 940 0 0 {name=MN35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP24} 2170 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 910 0 1 {name=l233 lab=latedn}
C {lab_pin.sym} 2080 940 0 0 {name=l234 lab=xld}
C {lab_pin.sym} 2120 970 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 2120 940 0 1 {name=l236 lab=vss}

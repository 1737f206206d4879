v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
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
T {enable request, cal or (track and sel)} 160 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static inputs, near minimum} 270 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -730 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -700 0 0 {name=l2 lab=track}
C {lab_pin.sym} 220 -670 0 1 {name=l3 lab=ey}
C {lab_pin.sym} 220 -700 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP1} 470 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -730 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -700 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 420 -670 0 1 {name=l7 lab=ey}
C {lab_pin.sym} 420 -700 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP1} 670 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -730 0 1 {name=l9 lab=ey}
C {lab_pin.sym} 580 -700 0 0 {name=l10 lab=cal}
C {lab_pin.sym} 620 -670 0 1 {name=l11 lab=disabled}
C {lab_pin.sym} 620 -700 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=MP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ties ey while cal is high, minimum} 870 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -730 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 780 -700 0 0 {name=l14 lab=calb}
C {lab_pin.sym} 820 -670 0 1 {name=l15 lab=ey}
C {lab_pin.sym} 820 -700 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -560 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 270 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -590 0 1 {name=l17 lab=disabled}
C {lab_pin.sym} 180 -560 0 0 {name=l18 lab=cal}
C {lab_pin.sym} 220 -530 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 -560 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -560 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two in series, twice MN1} 470 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -590 0 1 {name=l21 lab=disabled}
C {lab_pin.sym} 380 -560 0 0 {name=l22 lab=track}
C {lab_pin.sym} 420 -530 0 1 {name=l23 lab=ex}
C {lab_pin.sym} 420 -560 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -560 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN2} 670 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -590 0 1 {name=l25 lab=ex}
C {lab_pin.sym} 580 -560 0 0 {name=l26 lab=sel}
C {lab_pin.sym} 620 -530 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 -560 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -560 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ties ex while track is low, minimum} 870 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -590 0 1 {name=l29 lab=ex}
C {lab_pin.sym} 780 -560 0 0 {name=l30 lab=trackb}
C {lab_pin.sym} 820 -530 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 820 -560 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -420 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter} 270 -440 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -450 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 180 -420 0 0 {name=l34 lab=cal}
C {lab_pin.sym} 220 -390 0 1 {name=l35 lab=calb}
C {lab_pin.sym} 220 -420 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -420 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 470 -440 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -450 0 1 {name=l37 lab=calb}
C {lab_pin.sym} 380 -420 0 0 {name=l38 lab=cal}
C {lab_pin.sym} 420 -390 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 -420 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -420 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter} 670 -440 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -450 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 580 -420 0 0 {name=l42 lab=track}
C {lab_pin.sym} 620 -390 0 1 {name=l43 lab=trackb}
C {lab_pin.sym} 620 -420 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -420 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 870 -440 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -450 0 1 {name=l45 lab=trackb}
C {lab_pin.sym} 780 -420 0 0 {name=l46 lab=track}
C {lab_pin.sym} 820 -390 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 820 -420 0 1 {name=l48 lab=vss}
T {latch gate, open while op and on rest low} 1160 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -700 0 0 {name=MP7 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two in series, the latch opens only once op and on are near vss} 1270 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -730 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1180 -700 0 0 {name=l50 lab=op}
C {lab_pin.sym} 1220 -670 0 1 {name=l51 lab=g1}
C {lab_pin.sym} 1220 -700 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -700 0 0 {name=MP8 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP7} 1470 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -730 0 1 {name=l53 lab=g1}
C {lab_pin.sym} 1380 -700 0 0 {name=l54 lab=on}
C {lab_pin.sym} 1420 -670 0 1 {name=l55 lab=gate}
C {lab_pin.sym} 1420 -700 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -700 0 0 {name=MP9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ties g1 while on is high, minimum} 1670 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -730 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1580 -700 0 0 {name=l58 lab=onb}
C {lab_pin.sym} 1620 -670 0 1 {name=l59 lab=g1}
C {lab_pin.sym} 1620 -700 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -700 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {closes the latch as a decision starts} 1870 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -730 0 1 {name=l61 lab=gate}
C {lab_pin.sym} 1780 -700 0 0 {name=l62 lab=op}
C {lab_pin.sym} 1820 -670 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1820 -700 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -560 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN7} 1270 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -590 0 1 {name=l65 lab=gate}
C {lab_pin.sym} 1180 -560 0 0 {name=l66 lab=on}
C {lab_pin.sym} 1220 -530 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1220 -560 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -560 0 0 {name=MP10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter} 1470 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -590 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1380 -560 0 0 {name=l70 lab=gate}
C {lab_pin.sym} 1420 -530 0 1 {name=l71 lab=gateb}
C {lab_pin.sym} 1420 -560 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -560 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1670 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -590 0 1 {name=l73 lab=gateb}
C {lab_pin.sym} 1580 -560 0 0 {name=l74 lab=gate}
C {lab_pin.sym} 1620 -530 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1620 -560 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -560 0 0 {name=MP11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, light load on op} 1870 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -590 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1780 -560 0 0 {name=l78 lab=op}
C {lab_pin.sym} 1820 -530 0 1 {name=l79 lab=opb}
C {lab_pin.sym} 1820 -560 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -420 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1270 -440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -450 0 1 {name=l81 lab=opb}
C {lab_pin.sym} 1180 -420 0 0 {name=l82 lab=op}
C {lab_pin.sym} 1220 -390 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1220 -420 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -420 0 0 {name=MP12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP11} 1470 -440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -450 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1380 -420 0 0 {name=l86 lab=on}
C {lab_pin.sym} 1420 -390 0 1 {name=l87 lab=onb}
C {lab_pin.sym} 1420 -420 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -420 0 0 {name=MN11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1670 -440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -450 0 1 {name=l89 lab=onb}
C {lab_pin.sym} 1580 -420 0 0 {name=l90 lab=on}
C {lab_pin.sym} 1620 -390 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1620 -420 0 1 {name=l92 lab=vss}
T {enable latch, en = nor(stored, clr)} 160 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input transmission gate} 270 180 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 170 0 1 {name=l93 lab=stored}
C {lab_pin.sym} 180 200 0 0 {name=l94 lab=gate}
C {lab_pin.sym} 220 230 0 1 {name=l95 lab=disabled}
C {lab_pin.sym} 220 200 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MP13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MN12} 470 180 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 1 {name=l97 lab=disabled}
C {lab_pin.sym} 380 200 0 0 {name=l98 lab=gateb}
C {lab_pin.sym} 420 230 0 1 {name=l99 lab=stored}
C {lab_pin.sym} 420 200 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter} 670 180 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 170 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l102 lab=stored}
C {lab_pin.sym} 620 230 0 1 {name=l103 lab=storedb}
C {lab_pin.sym} 620 200 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MN13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 870 180 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 170 0 1 {name=l105 lab=storedb}
C {lab_pin.sym} 780 200 0 0 {name=l106 lab=stored}
C {lab_pin.sym} 820 230 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 340 0 0 {name=MP15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter} 270 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 310 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 180 340 0 0 {name=l110 lab=storedb}
C {lab_pin.sym} 220 370 0 1 {name=l111 lab=feedback}
C {lab_pin.sym} 220 340 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 340 0 0 {name=MN14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 470 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 310 0 1 {name=l113 lab=feedback}
C {lab_pin.sym} 380 340 0 0 {name=l114 lab=storedb}
C {lab_pin.sym} 420 370 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 420 340 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 340 0 0 {name=MN15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feedback transmission gate, minimum} 670 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 310 0 1 {name=l117 lab=stored}
C {lab_pin.sym} 580 340 0 0 {name=l118 lab=gateb}
C {lab_pin.sym} 620 370 0 1 {name=l119 lab=feedback}
C {lab_pin.sym} 620 340 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 340 0 0 {name=MP16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 870 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 310 0 1 {name=l121 lab=feedback}
C {lab_pin.sym} 780 340 0 0 {name=l122 lab=gate}
C {lab_pin.sym} 820 370 0 1 {name=l123 lab=stored}
C {lab_pin.sym} 820 340 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=MP17 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two in series, drives the four en devices} 270 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 450 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 180 480 0 0 {name=l126 lab=clr}
C {lab_pin.sym} 220 510 0 1 {name=l127 lab=en1}
C {lab_pin.sym} 220 480 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=MP18 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP17} 470 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 450 0 1 {name=l129 lab=en1}
C {lab_pin.sym} 380 480 0 0 {name=l130 lab=stored}
C {lab_pin.sym} 420 510 0 1 {name=l131 lab=en}
C {lab_pin.sym} 420 480 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=MP19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ties en1 while stored is high, minimum} 670 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 450 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 580 480 0 0 {name=l134 lab=storedb}
C {lab_pin.sym} 620 510 0 1 {name=l135 lab=en1}
C {lab_pin.sym} 620 480 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=MN16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP17} 870 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 450 0 1 {name=l137 lab=en}
C {lab_pin.sym} 780 480 0 0 {name=l138 lab=stored}
C {lab_pin.sym} 820 510 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 820 480 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 620 0 0 {name=MN17 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN16} 270 600 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 590 0 1 {name=l141 lab=en}
C {lab_pin.sym} 180 620 0 0 {name=l142 lab=clr}
C {lab_pin.sym} 220 650 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 220 620 0 1 {name=l144 lab=vss}
T {open = nor(op, on), held while clk_late is high} 1160 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {local clk_late inverter, light load} 1270 180 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l146 lab=clk_late}
C {lab_pin.sym} 1220 230 0 1 {name=l147 lab=clk_lateb}
C {lab_pin.sym} 1220 200 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MN18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1470 180 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 170 0 1 {name=l149 lab=clk_lateb}
C {lab_pin.sym} 1380 200 0 0 {name=l150 lab=clk_late}
C {lab_pin.sym} 1420 230 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MP21 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {three in series, open rises after reset, not timed} 1670 180 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 170 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l154 lab=clk_late}
C {lab_pin.sym} 1620 230 0 1 {name=l155 lab=po1}
C {lab_pin.sym} 1620 200 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MP22 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP21} 1870 180 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 170 0 1 {name=l157 lab=po1}
C {lab_pin.sym} 1780 200 0 0 {name=l158 lab=op}
C {lab_pin.sym} 1820 230 0 1 {name=l159 lab=po2}
C {lab_pin.sym} 1820 200 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 340 0 0 {name=MP23 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP21} 1270 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 310 0 1 {name=l161 lab=po2}
C {lab_pin.sym} 1180 340 0 0 {name=l162 lab=on}
C {lab_pin.sym} 1220 370 0 1 {name=l163 lab=open}
C {lab_pin.sym} 1220 340 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 340 0 0 {name=MP24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ties po1 while op is high, minimum} 1470 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 310 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1380 340 0 0 {name=l166 lab=opb}
C {lab_pin.sym} 1420 370 0 1 {name=l167 lab=po1}
C {lab_pin.sym} 1420 340 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 340 0 0 {name=MP25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ties po2 while on is high, minimum} 1670 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 310 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1580 340 0 0 {name=l170 lab=onb}
C {lab_pin.sym} 1620 370 0 1 {name=l171 lab=po2}
C {lab_pin.sym} 1620 340 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 340 0 0 {name=MN19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {early decision pulls open down before clk_late} 1870 320 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 310 0 1 {name=l173 lab=open}
C {lab_pin.sym} 1780 340 0 0 {name=l174 lab=op}
C {lab_pin.sym} 1820 370 0 1 {name=l175 lab=no1}
C {lab_pin.sym} 1820 340 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MN20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN19} 1270 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 450 0 1 {name=l177 lab=no1}
C {lab_pin.sym} 1180 480 0 0 {name=l178 lab=clk_lateb}
C {lab_pin.sym} 1220 510 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1220 480 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 480 0 0 {name=MN21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ties no1 while op is low, minimum} 1470 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 450 0 1 {name=l181 lab=no1}
C {lab_pin.sym} 1380 480 0 0 {name=l182 lab=opb}
C {lab_pin.sym} 1420 510 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1420 480 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=MN22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN19} 1670 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 450 0 1 {name=l185 lab=open}
C {lab_pin.sym} 1580 480 0 0 {name=l186 lab=on}
C {lab_pin.sym} 1620 510 0 1 {name=l187 lab=no2}
C {lab_pin.sym} 1620 480 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=MN23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN19} 1870 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 450 0 1 {name=l189 lab=no2}
C {lab_pin.sym} 1780 480 0 0 {name=l190 lab=clk_lateb}
C {lab_pin.sym} 1820 510 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1820 480 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 620 0 0 {name=MN24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN21} 1270 600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 590 0 1 {name=l193 lab=no2}
C {lab_pin.sym} 1180 620 0 0 {name=l194 lab=onb}
C {lab_pin.sym} 1220 650 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 1220 620 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 620 0 0 {name=MP26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper inverter, minimum} 1470 600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 590 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 1380 620 0 0 {name=l198 lab=open}
C {lab_pin.sym} 1420 650 0 1 {name=l199 lab=decided}
C {lab_pin.sym} 1420 620 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 620 0 0 {name=MN25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1670 600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 590 0 1 {name=l201 lab=decided}
C {lab_pin.sym} 1580 620 0 0 {name=l202 lab=open}
C {lab_pin.sym} 1620 650 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1620 620 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 620 0 0 {name=MP27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked keeper, minimum} 1870 600 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 590 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1780 620 0 0 {name=l206 lab=decided}
C {lab_pin.sym} 1820 650 0 1 {name=l207 lab=pk}
C {lab_pin.sym} 1820 620 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 760 0 0 {name=MP28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 1270 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 730 0 1 {name=l209 lab=pk}
C {lab_pin.sym} 1180 760 0 0 {name=l210 lab=clk_lateb}
C {lab_pin.sym} 1220 790 0 1 {name=l211 lab=open}
C {lab_pin.sym} 1220 760 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 760 0 0 {name=MP29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ties pk while clk_late is low, minimum} 1470 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 730 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1380 760 0 0 {name=l214 lab=clk_late}
C {lab_pin.sym} 1420 790 0 1 {name=l215 lab=pk}
C {lab_pin.sym} 1420 760 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 760 0 0 {name=MN26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1670 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 730 0 1 {name=l217 lab=open}
C {lab_pin.sym} 1580 760 0 0 {name=l218 lab=clk_late}
C {lab_pin.sym} 1620 790 0 1 {name=l219 lab=nk}
C {lab_pin.sym} 1620 760 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 760 0 0 {name=MN27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1870 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 730 0 1 {name=l221 lab=nk}
C {lab_pin.sym} 1780 760 0 0 {name=l222 lab=decided}
C {lab_pin.sym} 1820 790 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1820 760 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MN28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ties nk while clk_late is low, minimum} 1270 880 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 870 0 1 {name=l225 lab=nk}
C {lab_pin.sym} 1180 900 0 0 {name=l226 lab=clk_lateb}
C {lab_pin.sym} 1220 930 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l228 lab=vss}
T {fired stacks, each with its own en device} 160 980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MN29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two in series beat the long pull-up} 270 1080 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1070 0 1 {name=l229 lab=xup}
C {lab_pin.sym} 180 1100 0 0 {name=l230 lab=en}
C {lab_pin.sym} 220 1130 0 1 {name=l231 lab=ua}
C {lab_pin.sym} 220 1100 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MN30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN29} 470 1080 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1070 0 1 {name=l233 lab=ua}
C {lab_pin.sym} 380 1100 0 0 {name=l234 lab=op}
C {lab_pin.sym} 420 1130 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 420 1100 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MN31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ties ua while en is low, minimum} 670 1080 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1070 0 1 {name=l237 lab=ua}
C {lab_pin.sym} 580 1100 0 0 {name=l238 lab=enb}
C {lab_pin.sym} 620 1130 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 620 1100 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MN32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN29} 870 1080 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1070 0 1 {name=l241 lab=xdn}
C {lab_pin.sym} 780 1100 0 0 {name=l242 lab=en}
C {lab_pin.sym} 820 1130 0 1 {name=l243 lab=da}
C {lab_pin.sym} 820 1100 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1240 0 0 {name=MN33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN29} 270 1220 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1210 0 1 {name=l245 lab=da}
C {lab_pin.sym} 180 1240 0 0 {name=l246 lab=on}
C {lab_pin.sym} 220 1270 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 220 1240 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1240 0 0 {name=MN34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN31} 470 1220 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1210 0 1 {name=l249 lab=da}
C {lab_pin.sym} 380 1240 0 0 {name=l250 lab=enb}
C {lab_pin.sym} 420 1270 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 420 1240 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1240 0 0 {name=MP30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter} 670 1220 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1210 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 580 1240 0 0 {name=l254 lab=en}
C {lab_pin.sym} 620 1270 0 1 {name=l255 lab=enb}
C {lab_pin.sym} 620 1240 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1240 0 0 {name=MN35 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 870 1220 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1210 0 1 {name=l257 lab=enb}
C {lab_pin.sym} 780 1240 0 0 {name=l258 lab=en}
C {lab_pin.sym} 820 1270 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 820 1240 0 1 {name=l260 lab=vss}
T {late stacks, each with its own en device} 1160 980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MN36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four in series, twice MN29, so a late op sets xlu before clk_late falls at slow and cold} 1270 1080 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1070 0 1 {name=l261 lab=xlu}
C {lab_pin.sym} 1180 1100 0 0 {name=l262 lab=en}
C {lab_pin.sym} 1220 1130 0 1 {name=l263 lab=lu1}
C {lab_pin.sym} 1220 1100 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1100 0 0 {name=MN37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN36} 1470 1080 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 1070 0 1 {name=l265 lab=lu1}
C {lab_pin.sym} 1380 1100 0 0 {name=l266 lab=op}
C {lab_pin.sym} 1420 1130 0 1 {name=l267 lab=lu2}
C {lab_pin.sym} 1420 1100 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=MN38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN36} 1670 1080 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1070 0 1 {name=l269 lab=lu2}
C {lab_pin.sym} 1580 1100 0 0 {name=l270 lab=clk_late}
C {lab_pin.sym} 1620 1130 0 1 {name=l271 lab=lu3}
C {lab_pin.sym} 1620 1100 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=MN39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN36} 1870 1080 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1070 0 1 {name=l273 lab=lu3}
C {lab_pin.sym} 1780 1100 0 0 {name=l274 lab=open}
C {lab_pin.sym} 1820 1130 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1820 1100 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1240 0 0 {name=MN40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN31} 1270 1220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1210 0 1 {name=l277 lab=lu1}
C {lab_pin.sym} 1180 1240 0 0 {name=l278 lab=enb}
C {lab_pin.sym} 1220 1270 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1220 1240 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1240 0 0 {name=MN41 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ties lu2 while op is low, minimum} 1470 1220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 1210 0 1 {name=l281 lab=lu2}
C {lab_pin.sym} 1380 1240 0 0 {name=l282 lab=opb}
C {lab_pin.sym} 1420 1270 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 1420 1240 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1240 0 0 {name=MN42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ties lu3 while clk_late is low, minimum} 1670 1220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1210 0 1 {name=l285 lab=lu3}
C {lab_pin.sym} 1580 1240 0 0 {name=l286 lab=clk_lateb}
C {lab_pin.sym} 1620 1270 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 1620 1240 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1240 0 0 {name=MN43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN36} 1870 1220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1210 0 1 {name=l289 lab=xld}
C {lab_pin.sym} 1780 1240 0 0 {name=l290 lab=en}
C {lab_pin.sym} 1820 1270 0 1 {name=l291 lab=ld1}
C {lab_pin.sym} 1820 1240 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1380 0 0 {name=MN44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN36} 1270 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1350 0 1 {name=l293 lab=ld1}
C {lab_pin.sym} 1180 1380 0 0 {name=l294 lab=on}
C {lab_pin.sym} 1220 1410 0 1 {name=l295 lab=ld2}
C {lab_pin.sym} 1220 1380 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1380 0 0 {name=MN45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN36} 1470 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 1350 0 1 {name=l297 lab=ld2}
C {lab_pin.sym} 1380 1380 0 0 {name=l298 lab=clk_late}
C {lab_pin.sym} 1420 1410 0 1 {name=l299 lab=ld3}
C {lab_pin.sym} 1420 1380 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1380 0 0 {name=MN46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN36} 1670 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1350 0 1 {name=l301 lab=ld3}
C {lab_pin.sym} 1580 1380 0 0 {name=l302 lab=open}
C {lab_pin.sym} 1620 1410 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1620 1380 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1380 0 0 {name=MN47 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN31} 1870 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1350 0 1 {name=l305 lab=ld1}
C {lab_pin.sym} 1780 1380 0 0 {name=l306 lab=enb}
C {lab_pin.sym} 1820 1410 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 1820 1380 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1520 0 0 {name=MN48 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ties ld2 while on is low, minimum} 1270 1500 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1490 0 1 {name=l309 lab=ld2}
C {lab_pin.sym} 1180 1520 0 0 {name=l310 lab=onb}
C {lab_pin.sym} 1220 1550 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 1220 1520 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1520 0 0 {name=MN49 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN42} 1470 1500 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 1490 0 1 {name=l313 lab=ld3}
C {lab_pin.sym} 1380 1520 0 0 {name=l314 lab=clk_lateb}
C {lab_pin.sym} 1420 1550 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 1420 1520 0 1 {name=l316 lab=vss}
T {up} 2160 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -700 0 0 {name=MP31 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long, loses to the set stack} 2270 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 -730 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 2180 -700 0 0 {name=l318 lab=yup}
C {lab_pin.sym} 2220 -670 0 1 {name=l319 lab=xup}
C {lab_pin.sym} 2220 -700 0 1 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -700 0 0 {name=MN50 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 2470 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 -730 0 1 {name=l321 lab=xup}
C {lab_pin.sym} 2380 -700 0 0 {name=l322 lab=yup}
C {lab_pin.sym} 2420 -670 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 2420 -700 0 1 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -700 0 0 {name=MP32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {loses to the clear device} 2670 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 -730 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 2580 -700 0 0 {name=l326 lab=xup}
C {lab_pin.sym} 2620 -670 0 1 {name=l327 lab=yup}
C {lab_pin.sym} 2620 -700 0 1 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -700 0 0 {name=MN51 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 2870 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 -730 0 1 {name=l329 lab=yup}
C {lab_pin.sym} 2780 -700 0 0 {name=l330 lab=xup}
C {lab_pin.sym} 2820 -670 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 2820 -700 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -560 0 0 {name=MN52 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clear, beats MP32} 2270 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 -590 0 1 {name=l333 lab=yup}
C {lab_pin.sym} 2180 -560 0 0 {name=l334 lab=clr}
C {lab_pin.sym} 2220 -530 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 2220 -560 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -560 0 0 {name=MP33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives 20 fF of wire to the synchroniser in 0.5 ns} 2470 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 -590 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} 2380 -560 0 0 {name=l338 lab=xup}
C {lab_pin.sym} 2420 -530 0 1 {name=l339 lab=up}
C {lab_pin.sym} 2420 -560 0 1 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -560 0 0 {name=MN53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP33} 2670 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 -590 0 1 {name=l341 lab=up}
C {lab_pin.sym} 2580 -560 0 0 {name=l342 lab=xup}
C {lab_pin.sym} 2620 -530 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 2620 -560 0 1 {name=l344 lab=vss}
T {dn} 2160 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=MP34 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP31} 2270 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 -230 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 2180 -200 0 0 {name=l346 lab=ydn}
C {lab_pin.sym} 2220 -170 0 1 {name=l347 lab=xdn}
C {lab_pin.sym} 2220 -200 0 1 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=MN54 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 2470 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 -230 0 1 {name=l349 lab=xdn}
C {lab_pin.sym} 2380 -200 0 0 {name=l350 lab=ydn}
C {lab_pin.sym} 2420 -170 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 2420 -200 0 1 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=MP35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP32} 2670 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 -230 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 2580 -200 0 0 {name=l354 lab=xdn}
C {lab_pin.sym} 2620 -170 0 1 {name=l355 lab=ydn}
C {lab_pin.sym} 2620 -200 0 1 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -200 0 0 {name=MN55 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 2870 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 -230 0 1 {name=l357 lab=ydn}
C {lab_pin.sym} 2780 -200 0 0 {name=l358 lab=xdn}
C {lab_pin.sym} 2820 -170 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 2820 -200 0 1 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -60 0 0 {name=MN56 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN52} 2270 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 -90 0 1 {name=l361 lab=ydn}
C {lab_pin.sym} 2180 -60 0 0 {name=l362 lab=clr}
C {lab_pin.sym} 2220 -30 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 2220 -60 0 1 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -60 0 0 {name=MP36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP33} 2470 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 -90 0 1 {name=l365 lab=vdd}
C {lab_pin.sym} 2380 -60 0 0 {name=l366 lab=xdn}
C {lab_pin.sym} 2420 -30 0 1 {name=l367 lab=dn}
C {lab_pin.sym} 2420 -60 0 1 {name=l368 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -60 0 0 {name=MN57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP36} 2670 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 -90 0 1 {name=l369 lab=dn}
C {lab_pin.sym} 2580 -60 0 0 {name=l370 lab=xdn}
C {lab_pin.sym} 2620 -30 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 2620 -60 0 1 {name=l372 lab=vss}
T {lateup} 2160 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=MP37 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP31} 2270 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 270 0 1 {name=l373 lab=vdd}
C {lab_pin.sym} 2180 300 0 0 {name=l374 lab=ylu}
C {lab_pin.sym} 2220 330 0 1 {name=l375 lab=xlu}
C {lab_pin.sym} 2220 300 0 1 {name=l376 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MN58 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 2470 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 270 0 1 {name=l377 lab=xlu}
C {lab_pin.sym} 2380 300 0 0 {name=l378 lab=ylu}
C {lab_pin.sym} 2420 330 0 1 {name=l379 lab=vss}
C {lab_pin.sym} 2420 300 0 1 {name=l380 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 300 0 0 {name=MP38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP32} 2670 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 270 0 1 {name=l381 lab=vdd}
C {lab_pin.sym} 2580 300 0 0 {name=l382 lab=xlu}
C {lab_pin.sym} 2620 330 0 1 {name=l383 lab=ylu}
C {lab_pin.sym} 2620 300 0 1 {name=l384 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MN59 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 2870 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 270 0 1 {name=l385 lab=ylu}
C {lab_pin.sym} 2780 300 0 0 {name=l386 lab=xlu}
C {lab_pin.sym} 2820 330 0 1 {name=l387 lab=vss}
C {lab_pin.sym} 2820 300 0 1 {name=l388 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 440 0 0 {name=MN60 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN52} 2270 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 410 0 1 {name=l389 lab=ylu}
C {lab_pin.sym} 2180 440 0 0 {name=l390 lab=clr}
C {lab_pin.sym} 2220 470 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 2220 440 0 1 {name=l392 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 440 0 0 {name=MP39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP33} 2470 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 410 0 1 {name=l393 lab=vdd}
C {lab_pin.sym} 2380 440 0 0 {name=l394 lab=xlu}
C {lab_pin.sym} 2420 470 0 1 {name=l395 lab=lateup}
C {lab_pin.sym} 2420 440 0 1 {name=l396 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 440 0 0 {name=MN61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP39} 2670 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 410 0 1 {name=l397 lab=lateup}
C {lab_pin.sym} 2580 440 0 0 {name=l398 lab=xlu}
C {lab_pin.sym} 2620 470 0 1 {name=l399 lab=vss}
C {lab_pin.sym} 2620 440 0 1 {name=l400 lab=vss}
T {latedn} 2160 680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 800 0 0 {name=MP40 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP31} 2270 780 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 770 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} 2180 800 0 0 {name=l402 lab=yld}
C {lab_pin.sym} 2220 830 0 1 {name=l403 lab=xld}
C {lab_pin.sym} 2220 800 0 1 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MN62 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 2470 780 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 770 0 1 {name=l405 lab=xld}
C {lab_pin.sym} 2380 800 0 0 {name=l406 lab=yld}
C {lab_pin.sym} 2420 830 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 2420 800 0 1 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 800 0 0 {name=MP41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP32} 2670 780 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 770 0 1 {name=l409 lab=vdd}
C {lab_pin.sym} 2580 800 0 0 {name=l410 lab=xld}
C {lab_pin.sym} 2620 830 0 1 {name=l411 lab=yld}
C {lab_pin.sym} 2620 800 0 1 {name=l412 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MN63 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 2870 780 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 770 0 1 {name=l413 lab=yld}
C {lab_pin.sym} 2780 800 0 0 {name=l414 lab=xld}
C {lab_pin.sym} 2820 830 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 2820 800 0 1 {name=l416 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 940 0 0 {name=MN64 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN52} 2270 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 910 0 1 {name=l417 lab=yld}
C {lab_pin.sym} 2180 940 0 0 {name=l418 lab=clr}
C {lab_pin.sym} 2220 970 0 1 {name=l419 lab=vss}
C {lab_pin.sym} 2220 940 0 1 {name=l420 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 940 0 0 {name=MP42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP33} 2470 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 910 0 1 {name=l421 lab=vdd}
C {lab_pin.sym} 2380 940 0 0 {name=l422 lab=xld}
C {lab_pin.sym} 2420 970 0 1 {name=l423 lab=latedn}
C {lab_pin.sym} 2420 940 0 1 {name=l424 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 940 0 0 {name=MN65 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP42} 2670 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 910 0 1 {name=l425 lab=latedn}
C {lab_pin.sym} 2580 940 0 0 {name=l426 lab=xld}
C {lab_pin.sym} 2620 970 0 1 {name=l427 lab=vss}
C {lab_pin.sym} 2620 940 0 1 {name=l428 lab=vss}

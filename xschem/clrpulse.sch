v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -700 0 0 {name=p1 lab=in}
C {opin.sym} 40 -670 0 0 {name=p2 lab=out}
C {iopin.sym} 40 -640 0 1 {name=p3 lab=vdd}
C {iopin.sym} 40 -610 0 1 {name=p4 lab=vss}
T {delay, five inversions of the request} 160 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter} 270 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -730 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -700 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 -670 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 220 -700 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -700 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 470 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -730 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 380 -700 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 -670 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 -700 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 0 {name=MP2 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel sets the pulse width, about 1 ns at typical} 670 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -730 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 -700 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 620 -670 0 1 {name=l11 lab=n2}
C {lab_pin.sym} 620 -700 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -700 0 0 {name=MN2 l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP2} 870 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -730 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 780 -700 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 820 -670 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 820 -700 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=MP3 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP2} 1070 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -730 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 980 -700 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 1020 -670 0 1 {name=l19 lab=n3}
C {lab_pin.sym} 1020 -700 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -700 0 0 {name=MN3 l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP2} 1270 -720 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -730 0 1 {name=l21 lab=n3}
C {lab_pin.sym} 1180 -700 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 1220 -670 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1220 -700 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=MP4 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP2} 270 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -590 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 180 -560 0 0 {name=l26 lab=n3}
C {lab_pin.sym} 220 -530 0 1 {name=l27 lab=n4}
C {lab_pin.sym} 220 -560 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -560 0 0 {name=MN4 l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP2} 470 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -590 0 1 {name=l29 lab=n4}
C {lab_pin.sym} 380 -560 0 0 {name=l30 lab=n3}
C {lab_pin.sym} 420 -530 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 -560 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -560 0 0 {name=MP5 l=0.65u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP2} 670 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -590 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 580 -560 0 0 {name=l34 lab=n4}
C {lab_pin.sym} 620 -530 0 1 {name=l35 lab=n5}
C {lab_pin.sym} 620 -560 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -560 0 0 {name=MN5 l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP2} 870 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -590 0 1 {name=l37 lab=n5}
C {lab_pin.sym} 780 -560 0 0 {name=l38 lab=n4}
C {lab_pin.sym} 820 -530 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 -560 0 1 {name=l40 lab=vss}
T {pulse, in and not its delayed copy} 160 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nand} 270 -180 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -190 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 180 -160 0 0 {name=l42 lab=in}
C {lab_pin.sym} 220 -130 0 1 {name=l43 lab=pulseb}
C {lab_pin.sym} 220 -160 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP6} 470 -180 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -190 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 380 -160 0 0 {name=l46 lab=n5}
C {lab_pin.sym} 420 -130 0 1 {name=l47 lab=pulseb}
C {lab_pin.sym} 420 -160 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -160 0 0 {name=MN6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two in series} 670 -180 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -190 0 1 {name=l49 lab=pulseb}
C {lab_pin.sym} 580 -160 0 0 {name=l50 lab=in}
C {lab_pin.sym} 620 -130 0 1 {name=l51 lab=x1}
C {lab_pin.sym} 620 -160 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 0 {name=MN7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN6} 870 -180 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -190 0 1 {name=l53 lab=x1}
C {lab_pin.sym} 780 -160 0 0 {name=l54 lab=n5}
C {lab_pin.sym} 820 -130 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 820 -160 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -160 0 0 {name=MP8 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the clr wire of both phases and four pds} 1070 -180 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -190 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 980 -160 0 0 {name=l58 lab=pulseb}
C {lab_pin.sym} 1020 -130 0 1 {name=l59 lab=out}
C {lab_pin.sym} 1020 -160 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -160 0 0 {name=MN8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP8} 1270 -180 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -190 0 1 {name=l61 lab=out}
C {lab_pin.sym} 1180 -160 0 0 {name=l62 lab=pulseb}
C {lab_pin.sym} 1220 -130 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 -160 0 1 {name=l64 lab=vss}

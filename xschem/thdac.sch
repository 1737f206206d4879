v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {signed threshold dac, lsb 2.5 uA} -400 -160 0 0 0.4 0.4 {}
T {unit = sg13_lv_nmos w=1u l=1u on nbias (5 uA), two in series give the lsb.
every switch is 0.3u wide per lsb, so all bits run at the same current density} -400 -120 0 0 0.25 0.25 {}
C {ipin.sym} -400 50 0 0 {name=p1 lab=code0}
C {ipin.sym} -400 100 0 0 {name=p2 lab=code1}
C {ipin.sym} -400 150 0 0 {name=p3 lab=code2}
C {ipin.sym} -400 200 0 0 {name=p4 lab=code3}
C {ipin.sym} -400 250 0 0 {name=p5 lab=code4}
C {ipin.sym} -400 300 0 0 {name=p6 lab=sign}
C {ipin.sym} -400 350 0 0 {name=p7 lab=clk}
C {ipin.sym} -400 400 0 0 {name=p8 lab=nbias}
C {iopin.sym} -400 450 0 0 {name=p9 lab=outp}
C {iopin.sym} -400 500 0 0 {name=p10 lab=outn}
C {iopin.sym} -400 550 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 600 0 0 {name=p12 lab=vss}

T {clock gates at the outputs} 100 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MKP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 120 70 2 0 {name=l2 lab=outp}
C {lab_pin.sym} 120 130 2 0 {name=l3 lab=sump}
C {lab_pin.sym} 120 100 2 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MKN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 420 70 2 0 {name=l6 lab=outn}
C {lab_pin.sym} 420 130 2 0 {name=l7 lab=sumn}
C {lab_pin.sym} 420 100 2 0 {name=l8 lab=vss}
T {w=2u: 78 uA at full scale. one on each side keeps
the slicer's two nodes equally loaded, and clk low
cuts the dac off the slicer} 160 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 700 60 0 0 {name=MCKP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 60 0 0 {name=l201 lab=clk}
C {lab_pin.sym} 720 30 2 0 {name=l202 lab=vdd}
C {lab_pin.sym} 720 90 2 0 {name=l203 lab=clkb}
C {lab_pin.sym} 720 60 2 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=MCKN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 160 0 0 {name=l205 lab=clk}
C {lab_pin.sym} 720 130 2 0 {name=l206 lab=clkb}
C {lab_pin.sym} 720 190 2 0 {name=l207 lab=vss}
C {lab_pin.sym} 720 160 2 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=MRP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 100 0 0 {name=l209 lab=clkb}
C {lab_pin.sym} 270 70 2 0 {name=l210 lab=sump}
C {lab_pin.sym} 270 130 2 0 {name=l211 lab=vss}
C {lab_pin.sym} 270 100 2 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 100 0 0 {name=MRN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 100 0 0 {name=l213 lab=clkb}
C {lab_pin.sym} 570 70 2 0 {name=l214 lab=sumn}
C {lab_pin.sym} 570 130 2 0 {name=l215 lab=vss}
C {lab_pin.sym} 570 100 2 0 {name=l216 lab=vss}
T {resets hold both sums at vss while clk is low. without them
the clock edge pushes the unselected sum below vss, where
it stays, and the two sides start the next decision unequal} 250 180 0 0 0.2 0.2 {}
T {local clkb for the resets} 780 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 60 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 60 0 0 {name=l9 lab=sign}
C {lab_pin.sym} 1020 30 2 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1020 90 2 0 {name=l11 lab=signb}
C {lab_pin.sym} 1020 60 2 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 160 0 0 {name=l13 lab=sign}
C {lab_pin.sym} 1020 130 2 0 {name=l14 lab=signb}
C {lab_pin.sym} 1020 190 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 1020 160 2 0 {name=l16 lab=vss}
T {static sign inverter, small} 1100 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} 1400 130 0 0 {name=l18 lab=vss}
T {about 1 pF on nbias: the mirror drains swing
at every clock edge and kick the shared gate line} 1440 60 0 0 0.2 0.2 {}

T {bit 0} 100 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MCP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 300 0 0 {name=l19 lab=code0}
C {lab_pin.sym} 120 270 2 0 {name=l20 lab=sump}
C {lab_pin.sym} 120 330 2 0 {name=l21 lab=ep0}
C {lab_pin.sym} 120 300 2 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=MCN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 300 0 0 {name=l23 lab=code0}
C {lab_pin.sym} 270 270 2 0 {name=l24 lab=sumn}
C {lab_pin.sym} 270 330 2 0 {name=l25 lab=en0}
C {lab_pin.sym} 270 300 2 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 450 0 0 {name=MSP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 450 0 0 {name=l27 lab=signb}
C {lab_pin.sym} 120 420 2 0 {name=l28 lab=ep0}
C {lab_pin.sym} 120 480 2 0 {name=l29 lab=d0}
C {lab_pin.sym} 120 450 2 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 450 0 0 {name=MSN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 450 0 0 {name=l31 lab=sign}
C {lab_pin.sym} 270 420 2 0 {name=l32 lab=en0}
C {lab_pin.sym} 270 480 2 0 {name=l33 lab=d0}
C {lab_pin.sym} 270 450 2 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=MA1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 600 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 120 570 2 0 {name=l36 lab=d0}
C {lab_pin.sym} 120 630 2 0 {name=l37 lab=n0}
C {lab_pin.sym} 120 600 2 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=MA2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 700 0 0 {name=l39 lab=nbias}
C {lab_pin.sym} 120 670 2 0 {name=l40 lab=n0}
C {lab_pin.sym} 120 730 2 0 {name=l41 lab=vss}
C {lab_pin.sym} 120 700 2 0 {name=l42 lab=vss}
T {code pair on both sides keeps
the outputs' load equal at any
code and sign. the sign pair steers} 100 770 0 0 0.2 0.2 {}
T {2 in series: 1 lsb} 160 650 0 0 0.2 0.2 {}

T {bit 1} 450 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 300 0 0 {name=MCP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 300 0 0 {name=l43 lab=code1}
C {lab_pin.sym} 470 270 2 0 {name=l44 lab=sump}
C {lab_pin.sym} 470 330 2 0 {name=l45 lab=ep1}
C {lab_pin.sym} 470 300 2 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MCN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l47 lab=code1}
C {lab_pin.sym} 620 270 2 0 {name=l48 lab=sumn}
C {lab_pin.sym} 620 330 2 0 {name=l49 lab=en1}
C {lab_pin.sym} 620 300 2 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 450 0 0 {name=MSP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 450 0 0 {name=l51 lab=signb}
C {lab_pin.sym} 470 420 2 0 {name=l52 lab=ep1}
C {lab_pin.sym} 470 480 2 0 {name=l53 lab=d1}
C {lab_pin.sym} 470 450 2 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=MSN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 450 0 0 {name=l55 lab=sign}
C {lab_pin.sym} 620 420 2 0 {name=l56 lab=en1}
C {lab_pin.sym} 620 480 2 0 {name=l57 lab=d1}
C {lab_pin.sym} 620 450 2 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 600 0 0 {name=MM1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 600 0 0 {name=l59 lab=nbias}
C {lab_pin.sym} 470 570 2 0 {name=l60 lab=d1}
C {lab_pin.sym} 470 630 2 0 {name=l61 lab=vss}
C {lab_pin.sym} 470 600 2 0 {name=l62 lab=vss}
T {m=1: 2 lsb} 510 650 0 0 0.2 0.2 {}

T {bit 2} 800 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MCP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l63 lab=code2}
C {lab_pin.sym} 820 270 2 0 {name=l64 lab=sump}
C {lab_pin.sym} 820 330 2 0 {name=l65 lab=ep2}
C {lab_pin.sym} 820 300 2 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 300 0 0 {name=MCN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 300 0 0 {name=l67 lab=code2}
C {lab_pin.sym} 970 270 2 0 {name=l68 lab=sumn}
C {lab_pin.sym} 970 330 2 0 {name=l69 lab=en2}
C {lab_pin.sym} 970 300 2 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=MSP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 450 0 0 {name=l71 lab=signb}
C {lab_pin.sym} 820 420 2 0 {name=l72 lab=ep2}
C {lab_pin.sym} 820 480 2 0 {name=l73 lab=d2}
C {lab_pin.sym} 820 450 2 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 450 0 0 {name=MSN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 450 0 0 {name=l75 lab=sign}
C {lab_pin.sym} 970 420 2 0 {name=l76 lab=en2}
C {lab_pin.sym} 970 480 2 0 {name=l77 lab=d2}
C {lab_pin.sym} 970 450 2 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MM2 l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l79 lab=nbias}
C {lab_pin.sym} 820 570 2 0 {name=l80 lab=d2}
C {lab_pin.sym} 820 630 2 0 {name=l81 lab=vss}
C {lab_pin.sym} 820 600 2 0 {name=l82 lab=vss}
T {m=2: 4 lsb} 860 650 0 0 0.2 0.2 {}

T {bit 3} 1150 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 300 0 0 {name=MCP3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 300 0 0 {name=l83 lab=code3}
C {lab_pin.sym} 1170 270 2 0 {name=l84 lab=sump}
C {lab_pin.sym} 1170 330 2 0 {name=l85 lab=ep3}
C {lab_pin.sym} 1170 300 2 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MCN3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 300 0 0 {name=l87 lab=code3}
C {lab_pin.sym} 1320 270 2 0 {name=l88 lab=sumn}
C {lab_pin.sym} 1320 330 2 0 {name=l89 lab=en3}
C {lab_pin.sym} 1320 300 2 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 450 0 0 {name=MSP3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 450 0 0 {name=l91 lab=signb}
C {lab_pin.sym} 1170 420 2 0 {name=l92 lab=ep3}
C {lab_pin.sym} 1170 480 2 0 {name=l93 lab=d3}
C {lab_pin.sym} 1170 450 2 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 450 0 0 {name=MSN3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 450 0 0 {name=l95 lab=sign}
C {lab_pin.sym} 1320 420 2 0 {name=l96 lab=en3}
C {lab_pin.sym} 1320 480 2 0 {name=l97 lab=d3}
C {lab_pin.sym} 1320 450 2 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 600 0 0 {name=MM3 l=1u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 600 0 0 {name=l99 lab=nbias}
C {lab_pin.sym} 1170 570 2 0 {name=l100 lab=d3}
C {lab_pin.sym} 1170 630 2 0 {name=l101 lab=vss}
C {lab_pin.sym} 1170 600 2 0 {name=l102 lab=vss}
T {m=4: 8 lsb} 1210 650 0 0 0.2 0.2 {}

T {bit 4} 1500 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MCP4 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l103 lab=code4}
C {lab_pin.sym} 1520 270 2 0 {name=l104 lab=sump}
C {lab_pin.sym} 1520 330 2 0 {name=l105 lab=ep4}
C {lab_pin.sym} 1520 300 2 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 300 0 0 {name=MCN4 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 300 0 0 {name=l107 lab=code4}
C {lab_pin.sym} 1670 270 2 0 {name=l108 lab=sumn}
C {lab_pin.sym} 1670 330 2 0 {name=l109 lab=en4}
C {lab_pin.sym} 1670 300 2 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 450 0 0 {name=MSP4 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 450 0 0 {name=l111 lab=signb}
C {lab_pin.sym} 1520 420 2 0 {name=l112 lab=ep4}
C {lab_pin.sym} 1520 480 2 0 {name=l113 lab=d4}
C {lab_pin.sym} 1520 450 2 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 450 0 0 {name=MSN4 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 450 0 0 {name=l115 lab=sign}
C {lab_pin.sym} 1670 420 2 0 {name=l116 lab=en4}
C {lab_pin.sym} 1670 480 2 0 {name=l117 lab=d4}
C {lab_pin.sym} 1670 450 2 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MM4 l=1u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l119 lab=nbias}
C {lab_pin.sym} 1520 570 2 0 {name=l120 lab=d4}
C {lab_pin.sym} 1520 630 2 0 {name=l121 lab=vss}
C {lab_pin.sym} 1520 600 2 0 {name=l122 lab=vss}
T {m=8: 16 lsb} 1560 650 0 0 0.2 0.2 {}

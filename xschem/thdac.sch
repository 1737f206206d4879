v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {signed threshold dac, lsb 3.75 uA} -400 -120 0 0 0.4 0.4 {}
T {unit = sg13_lv_nmos w=1u l=1u on nbias (5 uA); stacks of 2 and 4 give 1/2 and 1/4} -400 -80 0 0 0.25 0.25 {}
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

T {sign steering} 400 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MSP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 150 0 0 {name=l1 lab=signb}
C {lab_pin.sym} 420 120 2 0 {name=l2 lab=outp}
C {lab_pin.sym} 420 180 2 0 {name=l3 lab=sum}
C {lab_pin.sym} 420 150 2 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=MSN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 150 0 0 {name=l5 lab=sign}
C {lab_pin.sym} 720 120 2 0 {name=l6 lab=outn}
C {lab_pin.sym} 720 180 2 0 {name=l7 lab=sum}
C {lab_pin.sym} 720 150 2 0 {name=l8 lab=vss}
T {w=4u: cascode for up to 116 uA,
sum sits near vdd-0.6 V} 500 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 100 0 0 {name=l9 lab=sign}
C {lab_pin.sym} 1320 70 2 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1320 130 2 0 {name=l11 lab=signb}
C {lab_pin.sym} 1320 100 2 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l13 lab=sign}
C {lab_pin.sym} 1320 170 2 0 {name=l14 lab=signb}
C {lab_pin.sym} 1320 230 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 1320 200 2 0 {name=l16 lab=vss}
T {static inverter, minimum size} 1400 120 0 0 0.2 0.2 {}

T {code switches} 100 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MC0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 300 0 0 {name=l17 lab=code0}
C {lab_pin.sym} 120 270 2 0 {name=l18 lab=sum}
C {lab_pin.sym} 120 330 2 0 {name=l19 lab=c0}
C {lab_pin.sym} 120 300 2 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l21 lab=code1}
C {lab_pin.sym} 420 270 2 0 {name=l22 lab=sum}
C {lab_pin.sym} 420 330 2 0 {name=l23 lab=c1}
C {lab_pin.sym} 420 300 2 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 300 0 0 {name=l25 lab=code2}
C {lab_pin.sym} 720 270 2 0 {name=l26 lab=sum}
C {lab_pin.sym} 720 330 2 0 {name=l27 lab=c2}
C {lab_pin.sym} 720 300 2 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MC3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l29 lab=code3}
C {lab_pin.sym} 1020 270 2 0 {name=l30 lab=sum}
C {lab_pin.sym} 1020 330 2 0 {name=l31 lab=c3}
C {lab_pin.sym} 1020 300 2 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MC4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 300 0 0 {name=l33 lab=code4}
C {lab_pin.sym} 1320 270 2 0 {name=l34 lab=sum}
C {lab_pin.sym} 1320 330 2 0 {name=l35 lab=c4}
C {lab_pin.sym} 1320 300 2 0 {name=l36 lab=vss}
T {w grows with the bit current
so every mirror keeps about
0.5 V of drain voltage} 1400 270 0 0 0.2 0.2 {}

T {mirrors} 100 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 420 0 0 {name=MA1 l=1u w=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 420 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} 120 390 2 0 {name=l38 lab=d0}
C {lab_pin.sym} 120 450 2 0 {name=l39 lab=n0a}
C {lab_pin.sym} 120 420 2 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 520 0 0 {name=MA2 l=1u w=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 520 0 0 {name=l41 lab=nbias}
C {lab_pin.sym} 120 490 2 0 {name=l42 lab=n0a}
C {lab_pin.sym} 120 550 2 0 {name=l43 lab=n0b}
C {lab_pin.sym} 120 520 2 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 620 0 0 {name=MA3 l=1u w=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 620 0 0 {name=l45 lab=nbias}
C {lab_pin.sym} 120 590 2 0 {name=l46 lab=n0b}
C {lab_pin.sym} 120 650 2 0 {name=l47 lab=n0c}
C {lab_pin.sym} 120 620 2 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 720 0 0 {name=MA4 l=1u w=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 720 0 0 {name=l49 lab=nbias}
C {lab_pin.sym} 120 690 2 0 {name=l50 lab=n0c}
C {lab_pin.sym} 120 750 2 0 {name=l51 lab=vss}
C {lab_pin.sym} 120 720 2 0 {name=l52 lab=vss}
T {4 in series, m=3:
3/4 of a unit = 1 lsb} 160 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=MB1 l=1u w=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 420 0 0 {name=l53 lab=nbias}
C {lab_pin.sym} 420 390 2 0 {name=l54 lab=d1}
C {lab_pin.sym} 420 450 2 0 {name=l55 lab=n1a}
C {lab_pin.sym} 420 420 2 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=MB2 l=1u w=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 520 0 0 {name=l57 lab=nbias}
C {lab_pin.sym} 420 490 2 0 {name=l58 lab=n1a}
C {lab_pin.sym} 420 550 2 0 {name=l59 lab=vss}
C {lab_pin.sym} 420 520 2 0 {name=l60 lab=vss}
T {2 in series, m=3: 2 lsb} 460 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 420 0 0 {name=MM2 l=1u w=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 420 0 0 {name=l61 lab=nbias}
C {lab_pin.sym} 720 390 2 0 {name=l62 lab=d2}
C {lab_pin.sym} 720 450 2 0 {name=l63 lab=vss}
C {lab_pin.sym} 720 420 2 0 {name=l64 lab=vss}
T {m=3: 4 lsb} 760 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 420 0 0 {name=MM3 l=1u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 420 0 0 {name=l65 lab=nbias}
C {lab_pin.sym} 1020 390 2 0 {name=l66 lab=d3}
C {lab_pin.sym} 1020 450 2 0 {name=l67 lab=vss}
C {lab_pin.sym} 1020 420 2 0 {name=l68 lab=vss}
T {m=6: 8 lsb} 1060 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 420 0 0 {name=MM4 l=1u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 420 0 0 {name=l69 lab=nbias}
C {lab_pin.sym} 1320 390 2 0 {name=l70 lab=d4}
C {lab_pin.sym} 1320 450 2 0 {name=l71 lab=vss}
C {lab_pin.sym} 1320 420 2 0 {name=l72 lab=vss}
T {m=12: 16 lsb} 1360 470 0 0 0.2 0.2 {}

T {clock gates, current only while clk is high} 100 790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 860 0 0 {name=MK0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 860 0 0 {name=l73 lab=clk}
C {lab_pin.sym} 120 830 2 0 {name=l74 lab=c0}
C {lab_pin.sym} 120 890 2 0 {name=l75 lab=d0}
C {lab_pin.sym} 120 860 2 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 860 0 0 {name=MK1 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 860 0 0 {name=l77 lab=clk}
C {lab_pin.sym} 420 830 2 0 {name=l78 lab=c1}
C {lab_pin.sym} 420 890 2 0 {name=l79 lab=d1}
C {lab_pin.sym} 420 860 2 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 860 0 0 {name=MK2 l=0.13u w=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 860 0 0 {name=l81 lab=clk}
C {lab_pin.sym} 720 830 2 0 {name=l82 lab=c2}
C {lab_pin.sym} 720 890 2 0 {name=l83 lab=d2}
C {lab_pin.sym} 720 860 2 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 860 0 0 {name=MK3 l=0.13u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 860 0 0 {name=l85 lab=clk}
C {lab_pin.sym} 1020 830 2 0 {name=l86 lab=c3}
C {lab_pin.sym} 1020 890 2 0 {name=l87 lab=d3}
C {lab_pin.sym} 1020 860 2 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 860 0 0 {name=MK4 l=0.13u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 860 0 0 {name=l89 lab=clk}
C {lab_pin.sym} 1320 830 2 0 {name=l90 lab=c4}
C {lab_pin.sym} 1320 890 2 0 {name=l91 lab=d4}
C {lab_pin.sym} 1320 860 2 0 {name=l92 lab=vss}
T {one w=1u switch per 5 uA in the mirror's source:
every bit drops the same few mV, so the steps stay binary.
the source, not the drain, is switched so that no charge
is pulled from the integrating node at the clock edge} 100 920 0 0 0.2 0.2 {}

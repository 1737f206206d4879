v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {signed threshold dac, lsb 10 uA} -400 -200 0 0 0.4 0.4 {}
T {unit = sg13_lv_nmos w=2u l=1u on nbias (10 uA), l for matching.
every bit current flows all the time: into the dump while clk is low, into outp or outn while it is high} -400 -150 0 0 0.25 0.25 {}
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
T {local clock} 100 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 50 0 0 {name=MCKP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 50 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 120 20 2 0 {name=l2 lab=vdd}
C {lab_pin.sym} 120 80 2 0 {name=l3 lab=clkb}
C {lab_pin.sym} 120 50 2 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=MCKN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 150 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 120 120 2 0 {name=l6 lab=clkb}
C {lab_pin.sym} 120 180 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 150 2 0 {name=l8 lab=vss}
T {1u/0.5u: two dump gates and
seven latches, small load on clk} 160 80 0 0 0.2 0.2 {}
T {clock steering} 400 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=MKP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 50 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 420 20 2 0 {name=l10 lab=outp}
C {lab_pin.sym} 420 80 2 0 {name=l11 lab=sump}
C {lab_pin.sym} 420 50 2 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 50 0 0 {name=MDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 50 0 0 {name=l13 lab=clkb}
C {lab_pin.sym} 570 20 2 0 {name=l14 lab=vdd}
C {lab_pin.sym} 570 80 2 0 {name=l15 lab=sump}
C {lab_pin.sym} 570 50 2 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 50 0 0 {name=MKN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 50 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 720 20 2 0 {name=l18 lab=outn}
C {lab_pin.sym} 720 80 2 0 {name=l19 lab=sumn}
C {lab_pin.sym} 720 50 2 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 50 0 0 {name=MDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 50 0 0 {name=l21 lab=clkb}
C {lab_pin.sym} 870 20 2 0 {name=l22 lab=vdd}
C {lab_pin.sym} 870 80 2 0 {name=l23 lab=sumn}
C {lab_pin.sym} 870 50 2 0 {name=l24 lab=vss}
T {w=2u: full scale at a small vgs. all four alike, so each sum sits
one vgs below vdd whether its current comes from the dump (clk low)
or from the integrating node (clk high), and the steering switch
stays in saturation until that node has fallen by about a threshold} 400 100 0 0 0.2 0.2 {}
T {keepers} 1100 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 50 0 0 {name=MKEEPP l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 50 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 1120 20 2 0 {name=l26 lab=sump}
C {lab_pin.sym} 1120 80 2 0 {name=l27 lab=vss}
C {lab_pin.sym} 1120 50 2 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 50 0 0 {name=MKEEPN l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 50 0 0 {name=l29 lab=nbias}
C {lab_pin.sym} 1270 20 2 0 {name=l30 lab=sumn}
C {lab_pin.sym} 1270 80 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 1270 50 2 0 {name=l32 lab=vss}
T {m=2: two units on each sum at every code. without them a sum with
no bit current floats up to near vdd, joins its integrating node
early in the evaluation and loads it, which made a 14 to 17 mV step
between codes 0 and 1} 1100 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 50 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 20 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} 1500 80 0 0 {name=l34 lab=vss}
T {about 1 pF: holds nbias against the
gate charge of a code change} 1540 30 0 0 0.2 0.2 {}
T {code0 latch} 100 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 350 0 0 {name=MLN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 350 0 0 {name=l35 lab=clkb}
C {lab_pin.sym} 120 320 2 0 {name=l36 lab=code0}
C {lab_pin.sym} 120 380 2 0 {name=l37 lab=code0_x}
C {lab_pin.sym} 120 350 2 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 350 0 0 {name=MLP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 350 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 270 320 2 0 {name=l40 lab=code0_x}
C {lab_pin.sym} 270 380 2 0 {name=l41 lab=code0}
C {lab_pin.sym} 270 350 2 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 450 0 0 {name=MIP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 450 0 0 {name=l43 lab=code0_x}
C {lab_pin.sym} 120 420 2 0 {name=l44 lab=vdd}
C {lab_pin.sym} 120 480 2 0 {name=l45 lab=code0b_q}
C {lab_pin.sym} 120 450 2 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 530 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 530 0 0 {name=l47 lab=code0_x}
C {lab_pin.sym} 120 500 2 0 {name=l48 lab=code0b_q}
C {lab_pin.sym} 120 560 2 0 {name=l49 lab=vss}
C {lab_pin.sym} 120 530 2 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 450 0 0 {name=MOP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 450 0 0 {name=l51 lab=code0b_q}
C {lab_pin.sym} 270 420 2 0 {name=l52 lab=vdd}
C {lab_pin.sym} 270 480 2 0 {name=l53 lab=code0_q}
C {lab_pin.sym} 270 450 2 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 530 0 0 {name=MON0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 530 0 0 {name=l55 lab=code0b_q}
C {lab_pin.sym} 270 500 2 0 {name=l56 lab=code0_q}
C {lab_pin.sym} 270 560 2 0 {name=l57 lab=vss}
C {lab_pin.sym} 270 530 2 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 610 0 0 {name=MFN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 610 0 0 {name=l59 lab=clk}
C {lab_pin.sym} 120 580 2 0 {name=l60 lab=code0_q}
C {lab_pin.sym} 120 640 2 0 {name=l61 lab=code0_x}
C {lab_pin.sym} 120 610 2 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 610 0 0 {name=MFP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 610 0 0 {name=l63 lab=clkb}
C {lab_pin.sym} 270 580 2 0 {name=l64 lab=code0_x}
C {lab_pin.sym} 270 640 2 0 {name=l65 lab=code0_q}
C {lab_pin.sym} 270 610 2 0 {name=l66 lab=vdd}
T {code1 latch} 450 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 350 0 0 {name=MLN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 350 0 0 {name=l67 lab=clkb}
C {lab_pin.sym} 470 320 2 0 {name=l68 lab=code1}
C {lab_pin.sym} 470 380 2 0 {name=l69 lab=code1_x}
C {lab_pin.sym} 470 350 2 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 350 0 0 {name=MLP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 350 0 0 {name=l71 lab=clk}
C {lab_pin.sym} 620 320 2 0 {name=l72 lab=code1_x}
C {lab_pin.sym} 620 380 2 0 {name=l73 lab=code1}
C {lab_pin.sym} 620 350 2 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 450 0 0 {name=MIP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 450 0 0 {name=l75 lab=code1_x}
C {lab_pin.sym} 470 420 2 0 {name=l76 lab=vdd}
C {lab_pin.sym} 470 480 2 0 {name=l77 lab=code1b_q}
C {lab_pin.sym} 470 450 2 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 530 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 530 0 0 {name=l79 lab=code1_x}
C {lab_pin.sym} 470 500 2 0 {name=l80 lab=code1b_q}
C {lab_pin.sym} 470 560 2 0 {name=l81 lab=vss}
C {lab_pin.sym} 470 530 2 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=MOP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 450 0 0 {name=l83 lab=code1b_q}
C {lab_pin.sym} 620 420 2 0 {name=l84 lab=vdd}
C {lab_pin.sym} 620 480 2 0 {name=l85 lab=code1_q}
C {lab_pin.sym} 620 450 2 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 530 0 0 {name=MON1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 530 0 0 {name=l87 lab=code1b_q}
C {lab_pin.sym} 620 500 2 0 {name=l88 lab=code1_q}
C {lab_pin.sym} 620 560 2 0 {name=l89 lab=vss}
C {lab_pin.sym} 620 530 2 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 610 0 0 {name=MFN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 610 0 0 {name=l91 lab=clk}
C {lab_pin.sym} 470 580 2 0 {name=l92 lab=code1_q}
C {lab_pin.sym} 470 640 2 0 {name=l93 lab=code1_x}
C {lab_pin.sym} 470 610 2 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 610 0 0 {name=MFP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 610 0 0 {name=l95 lab=clkb}
C {lab_pin.sym} 620 580 2 0 {name=l96 lab=code1_x}
C {lab_pin.sym} 620 640 2 0 {name=l97 lab=code1_q}
C {lab_pin.sym} 620 610 2 0 {name=l98 lab=vdd}
T {code2 latch} 800 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=MLN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 350 0 0 {name=l99 lab=clkb}
C {lab_pin.sym} 820 320 2 0 {name=l100 lab=code2}
C {lab_pin.sym} 820 380 2 0 {name=l101 lab=code2_x}
C {lab_pin.sym} 820 350 2 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 350 0 0 {name=MLP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 930 350 0 0 {name=l103 lab=clk}
C {lab_pin.sym} 970 320 2 0 {name=l104 lab=code2_x}
C {lab_pin.sym} 970 380 2 0 {name=l105 lab=code2}
C {lab_pin.sym} 970 350 2 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 450 0 0 {name=MIP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 450 0 0 {name=l107 lab=code2_x}
C {lab_pin.sym} 820 420 2 0 {name=l108 lab=vdd}
C {lab_pin.sym} 820 480 2 0 {name=l109 lab=code2b_q}
C {lab_pin.sym} 820 450 2 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 530 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 530 0 0 {name=l111 lab=code2_x}
C {lab_pin.sym} 820 500 2 0 {name=l112 lab=code2b_q}
C {lab_pin.sym} 820 560 2 0 {name=l113 lab=vss}
C {lab_pin.sym} 820 530 2 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 450 0 0 {name=MOP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 930 450 0 0 {name=l115 lab=code2b_q}
C {lab_pin.sym} 970 420 2 0 {name=l116 lab=vdd}
C {lab_pin.sym} 970 480 2 0 {name=l117 lab=code2_q}
C {lab_pin.sym} 970 450 2 0 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 530 0 0 {name=MON2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 530 0 0 {name=l119 lab=code2b_q}
C {lab_pin.sym} 970 500 2 0 {name=l120 lab=code2_q}
C {lab_pin.sym} 970 560 2 0 {name=l121 lab=vss}
C {lab_pin.sym} 970 530 2 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 610 0 0 {name=MFN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 610 0 0 {name=l123 lab=clk}
C {lab_pin.sym} 820 580 2 0 {name=l124 lab=code2_q}
C {lab_pin.sym} 820 640 2 0 {name=l125 lab=code2_x}
C {lab_pin.sym} 820 610 2 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 610 0 0 {name=MFP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 930 610 0 0 {name=l127 lab=clkb}
C {lab_pin.sym} 970 580 2 0 {name=l128 lab=code2_x}
C {lab_pin.sym} 970 640 2 0 {name=l129 lab=code2_q}
C {lab_pin.sym} 970 610 2 0 {name=l130 lab=vdd}
T {code3 latch} 1150 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 350 0 0 {name=MLN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 350 0 0 {name=l131 lab=clkb}
C {lab_pin.sym} 1170 320 2 0 {name=l132 lab=code3}
C {lab_pin.sym} 1170 380 2 0 {name=l133 lab=code3_x}
C {lab_pin.sym} 1170 350 2 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 350 0 0 {name=MLP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 350 0 0 {name=l135 lab=clk}
C {lab_pin.sym} 1320 320 2 0 {name=l136 lab=code3_x}
C {lab_pin.sym} 1320 380 2 0 {name=l137 lab=code3}
C {lab_pin.sym} 1320 350 2 0 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 450 0 0 {name=MIP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1130 450 0 0 {name=l139 lab=code3_x}
C {lab_pin.sym} 1170 420 2 0 {name=l140 lab=vdd}
C {lab_pin.sym} 1170 480 2 0 {name=l141 lab=code3b_q}
C {lab_pin.sym} 1170 450 2 0 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 530 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 530 0 0 {name=l143 lab=code3_x}
C {lab_pin.sym} 1170 500 2 0 {name=l144 lab=code3b_q}
C {lab_pin.sym} 1170 560 2 0 {name=l145 lab=vss}
C {lab_pin.sym} 1170 530 2 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 450 0 0 {name=MOP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 450 0 0 {name=l147 lab=code3b_q}
C {lab_pin.sym} 1320 420 2 0 {name=l148 lab=vdd}
C {lab_pin.sym} 1320 480 2 0 {name=l149 lab=code3_q}
C {lab_pin.sym} 1320 450 2 0 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 530 0 0 {name=MON3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 530 0 0 {name=l151 lab=code3b_q}
C {lab_pin.sym} 1320 500 2 0 {name=l152 lab=code3_q}
C {lab_pin.sym} 1320 560 2 0 {name=l153 lab=vss}
C {lab_pin.sym} 1320 530 2 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 610 0 0 {name=MFN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 610 0 0 {name=l155 lab=clk}
C {lab_pin.sym} 1170 580 2 0 {name=l156 lab=code3_q}
C {lab_pin.sym} 1170 640 2 0 {name=l157 lab=code3_x}
C {lab_pin.sym} 1170 610 2 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 610 0 0 {name=MFP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 610 0 0 {name=l159 lab=clkb}
C {lab_pin.sym} 1320 580 2 0 {name=l160 lab=code3_x}
C {lab_pin.sym} 1320 640 2 0 {name=l161 lab=code3_q}
C {lab_pin.sym} 1320 610 2 0 {name=l162 lab=vdd}
T {code4 latch} 1500 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 350 0 0 {name=MLN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 350 0 0 {name=l163 lab=clkb}
C {lab_pin.sym} 1520 320 2 0 {name=l164 lab=code4}
C {lab_pin.sym} 1520 380 2 0 {name=l165 lab=code4_x}
C {lab_pin.sym} 1520 350 2 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 350 0 0 {name=MLP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 350 0 0 {name=l167 lab=clk}
C {lab_pin.sym} 1670 320 2 0 {name=l168 lab=code4_x}
C {lab_pin.sym} 1670 380 2 0 {name=l169 lab=code4}
C {lab_pin.sym} 1670 350 2 0 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 450 0 0 {name=MIP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 450 0 0 {name=l171 lab=code4_x}
C {lab_pin.sym} 1520 420 2 0 {name=l172 lab=vdd}
C {lab_pin.sym} 1520 480 2 0 {name=l173 lab=code4b_q}
C {lab_pin.sym} 1520 450 2 0 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 530 0 0 {name=MIN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 530 0 0 {name=l175 lab=code4_x}
C {lab_pin.sym} 1520 500 2 0 {name=l176 lab=code4b_q}
C {lab_pin.sym} 1520 560 2 0 {name=l177 lab=vss}
C {lab_pin.sym} 1520 530 2 0 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 450 0 0 {name=MOP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 450 0 0 {name=l179 lab=code4b_q}
C {lab_pin.sym} 1670 420 2 0 {name=l180 lab=vdd}
C {lab_pin.sym} 1670 480 2 0 {name=l181 lab=code4_q}
C {lab_pin.sym} 1670 450 2 0 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 530 0 0 {name=MON4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 530 0 0 {name=l183 lab=code4b_q}
C {lab_pin.sym} 1670 500 2 0 {name=l184 lab=code4_q}
C {lab_pin.sym} 1670 560 2 0 {name=l185 lab=vss}
C {lab_pin.sym} 1670 530 2 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 610 0 0 {name=MFN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 610 0 0 {name=l187 lab=clk}
C {lab_pin.sym} 1520 580 2 0 {name=l188 lab=code4_q}
C {lab_pin.sym} 1520 640 2 0 {name=l189 lab=code4_x}
C {lab_pin.sym} 1520 610 2 0 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 610 0 0 {name=MFP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 610 0 0 {name=l191 lab=clkb}
C {lab_pin.sym} 1670 580 2 0 {name=l192 lab=code4_x}
C {lab_pin.sym} 1670 640 2 0 {name=l193 lab=code4_q}
C {lab_pin.sym} 1670 610 2 0 {name=l194 lab=vdd}
T {sign latch} 1850 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 350 0 0 {name=MLN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 350 0 0 {name=l195 lab=clkb}
C {lab_pin.sym} 1870 320 2 0 {name=l196 lab=sign}
C {lab_pin.sym} 1870 380 2 0 {name=l197 lab=sign_x}
C {lab_pin.sym} 1870 350 2 0 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 350 0 0 {name=MLP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 350 0 0 {name=l199 lab=clk}
C {lab_pin.sym} 2020 320 2 0 {name=l200 lab=sign_x}
C {lab_pin.sym} 2020 380 2 0 {name=l201 lab=sign}
C {lab_pin.sym} 2020 350 2 0 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 450 0 0 {name=MIP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1830 450 0 0 {name=l203 lab=sign_x}
C {lab_pin.sym} 1870 420 2 0 {name=l204 lab=vdd}
C {lab_pin.sym} 1870 480 2 0 {name=l205 lab=signb_q}
C {lab_pin.sym} 1870 450 2 0 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 530 0 0 {name=MIN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 530 0 0 {name=l207 lab=sign_x}
C {lab_pin.sym} 1870 500 2 0 {name=l208 lab=signb_q}
C {lab_pin.sym} 1870 560 2 0 {name=l209 lab=vss}
C {lab_pin.sym} 1870 530 2 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 450 0 0 {name=MOP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 450 0 0 {name=l211 lab=signb_q}
C {lab_pin.sym} 2020 420 2 0 {name=l212 lab=vdd}
C {lab_pin.sym} 2020 480 2 0 {name=l213 lab=sign_q}
C {lab_pin.sym} 2020 450 2 0 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 530 0 0 {name=MON5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 530 0 0 {name=l215 lab=signb_q}
C {lab_pin.sym} 2020 500 2 0 {name=l216 lab=sign_q}
C {lab_pin.sym} 2020 560 2 0 {name=l217 lab=vss}
C {lab_pin.sym} 2020 530 2 0 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 610 0 0 {name=MFN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 610 0 0 {name=l219 lab=clk}
C {lab_pin.sym} 1870 580 2 0 {name=l220 lab=sign_q}
C {lab_pin.sym} 1870 640 2 0 {name=l221 lab=sign_x}
C {lab_pin.sym} 1870 610 2 0 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 610 0 0 {name=MFP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 610 0 0 {name=l223 lab=clkb}
C {lab_pin.sym} 2020 580 2 0 {name=l224 lab=sign_x}
C {lab_pin.sym} 2020 640 2 0 {name=l225 lab=sign_q}
C {lab_pin.sym} 2020 610 2 0 {name=l226 lab=vdd}
T {0.3u devices: the latch drives only the nor gates and a dump switch. transparent
while clk is low and held while it is high, so a new code reaches the switches
only while the slicer precharges} 100 700 0 0 0.2 0.2 {}
T {bit 0} 100 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 900 0 0 {name=MGA00 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 900 0 0 {name=l227 lab=code0b_q}
C {lab_pin.sym} 120 870 2 0 {name=l228 lab=vdd}
C {lab_pin.sym} 120 930 2 0 {name=l229 lab=enp0_m}
C {lab_pin.sym} 120 900 2 0 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 980 0 0 {name=MGB00 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 980 0 0 {name=l231 lab=sign_q}
C {lab_pin.sym} 120 950 2 0 {name=l232 lab=enp0_m}
C {lab_pin.sym} 120 1010 2 0 {name=l233 lab=enp0}
C {lab_pin.sym} 120 980 2 0 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1060 0 0 {name=MGC00 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1060 0 0 {name=l235 lab=code0b_q}
C {lab_pin.sym} 120 1030 2 0 {name=l236 lab=enp0}
C {lab_pin.sym} 120 1090 2 0 {name=l237 lab=vss}
C {lab_pin.sym} 120 1060 2 0 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1140 0 0 {name=MGD00 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1140 0 0 {name=l239 lab=sign_q}
C {lab_pin.sym} 120 1110 2 0 {name=l240 lab=enp0}
C {lab_pin.sym} 120 1170 2 0 {name=l241 lab=vss}
C {lab_pin.sym} 120 1140 2 0 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 900 0 0 {name=MGA01 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 900 0 0 {name=l243 lab=code0b_q}
C {lab_pin.sym} 270 870 2 0 {name=l244 lab=vdd}
C {lab_pin.sym} 270 930 2 0 {name=l245 lab=enn0_m}
C {lab_pin.sym} 270 900 2 0 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 980 0 0 {name=MGB01 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 980 0 0 {name=l247 lab=signb_q}
C {lab_pin.sym} 270 950 2 0 {name=l248 lab=enn0_m}
C {lab_pin.sym} 270 1010 2 0 {name=l249 lab=enn0}
C {lab_pin.sym} 270 980 2 0 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1060 0 0 {name=MGC01 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 1060 0 0 {name=l251 lab=code0b_q}
C {lab_pin.sym} 270 1030 2 0 {name=l252 lab=enn0}
C {lab_pin.sym} 270 1090 2 0 {name=l253 lab=vss}
C {lab_pin.sym} 270 1060 2 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1140 0 0 {name=MGD01 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 1140 0 0 {name=l255 lab=signb_q}
C {lab_pin.sym} 270 1110 2 0 {name=l256 lab=enn0}
C {lab_pin.sym} 270 1170 2 0 {name=l257 lab=vss}
C {lab_pin.sym} 270 1140 2 0 {name=l258 lab=vss}
T {minimum nor gates: enp = code and not sign,
enn = code and sign, static between codes} 100 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1300 0 0 {name=MP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1300 0 0 {name=l259 lab=enp0}
C {lab_pin.sym} 120 1270 2 0 {name=l260 lab=sump}
C {lab_pin.sym} 120 1330 2 0 {name=l261 lab=d0}
C {lab_pin.sym} 120 1300 2 0 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1300 0 0 {name=MN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 1300 0 0 {name=l263 lab=enn0}
C {lab_pin.sym} 270 1270 2 0 {name=l264 lab=sumn}
C {lab_pin.sym} 270 1330 2 0 {name=l265 lab=d0}
C {lab_pin.sym} 270 1300 2 0 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1400 0 0 {name=MX0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1400 0 0 {name=l267 lab=code0b_q}
C {lab_pin.sym} 120 1370 2 0 {name=l268 lab=vdd}
C {lab_pin.sym} 120 1430 2 0 {name=l269 lab=d0}
C {lab_pin.sym} 120 1400 2 0 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1500 0 0 {name=MU0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1500 0 0 {name=l271 lab=nbias}
C {lab_pin.sym} 120 1470 2 0 {name=l272 lab=d0}
C {lab_pin.sym} 120 1530 2 0 {name=l273 lab=vss}
C {lab_pin.sym} 120 1500 2 0 {name=l274 lab=vss}
T {m=1: 1 lsb. one switch set and one mirror a unit,
so the drain capacitance a bit hangs on a sum grows with its weight} 160 1550 0 0 0.2 0.2 {}
T {bit 1} 450 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 900 0 0 {name=MGA10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 900 0 0 {name=l275 lab=code1b_q}
C {lab_pin.sym} 470 870 2 0 {name=l276 lab=vdd}
C {lab_pin.sym} 470 930 2 0 {name=l277 lab=enp1_m}
C {lab_pin.sym} 470 900 2 0 {name=l278 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 980 0 0 {name=MGB10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 980 0 0 {name=l279 lab=sign_q}
C {lab_pin.sym} 470 950 2 0 {name=l280 lab=enp1_m}
C {lab_pin.sym} 470 1010 2 0 {name=l281 lab=enp1}
C {lab_pin.sym} 470 980 2 0 {name=l282 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1060 0 0 {name=MGC10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 1060 0 0 {name=l283 lab=code1b_q}
C {lab_pin.sym} 470 1030 2 0 {name=l284 lab=enp1}
C {lab_pin.sym} 470 1090 2 0 {name=l285 lab=vss}
C {lab_pin.sym} 470 1060 2 0 {name=l286 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1140 0 0 {name=MGD10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 1140 0 0 {name=l287 lab=sign_q}
C {lab_pin.sym} 470 1110 2 0 {name=l288 lab=enp1}
C {lab_pin.sym} 470 1170 2 0 {name=l289 lab=vss}
C {lab_pin.sym} 470 1140 2 0 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MGA11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l291 lab=code1b_q}
C {lab_pin.sym} 620 870 2 0 {name=l292 lab=vdd}
C {lab_pin.sym} 620 930 2 0 {name=l293 lab=enn1_m}
C {lab_pin.sym} 620 900 2 0 {name=l294 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 980 0 0 {name=MGB11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 980 0 0 {name=l295 lab=signb_q}
C {lab_pin.sym} 620 950 2 0 {name=l296 lab=enn1_m}
C {lab_pin.sym} 620 1010 2 0 {name=l297 lab=enn1}
C {lab_pin.sym} 620 980 2 0 {name=l298 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1060 0 0 {name=MGC11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1060 0 0 {name=l299 lab=code1b_q}
C {lab_pin.sym} 620 1030 2 0 {name=l300 lab=enn1}
C {lab_pin.sym} 620 1090 2 0 {name=l301 lab=vss}
C {lab_pin.sym} 620 1060 2 0 {name=l302 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1140 0 0 {name=MGD11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1140 0 0 {name=l303 lab=signb_q}
C {lab_pin.sym} 620 1110 2 0 {name=l304 lab=enn1}
C {lab_pin.sym} 620 1170 2 0 {name=l305 lab=vss}
C {lab_pin.sym} 620 1140 2 0 {name=l306 lab=vss}
T {minimum nor gates: enp = code and not sign,
enn = code and sign, static between codes} 450 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1300 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 1300 0 0 {name=l307 lab=enp1}
C {lab_pin.sym} 470 1270 2 0 {name=l308 lab=sump}
C {lab_pin.sym} 470 1330 2 0 {name=l309 lab=d1}
C {lab_pin.sym} 470 1300 2 0 {name=l310 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1300 0 0 {name=l311 lab=enn1}
C {lab_pin.sym} 620 1270 2 0 {name=l312 lab=sumn}
C {lab_pin.sym} 620 1330 2 0 {name=l313 lab=d1}
C {lab_pin.sym} 620 1300 2 0 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1400 0 0 {name=MX1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 1400 0 0 {name=l315 lab=code1b_q}
C {lab_pin.sym} 470 1370 2 0 {name=l316 lab=vdd}
C {lab_pin.sym} 470 1430 2 0 {name=l317 lab=d1}
C {lab_pin.sym} 470 1400 2 0 {name=l318 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1500 0 0 {name=MU1 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 1500 0 0 {name=l319 lab=nbias}
C {lab_pin.sym} 470 1470 2 0 {name=l320 lab=d1}
C {lab_pin.sym} 470 1530 2 0 {name=l321 lab=vss}
C {lab_pin.sym} 470 1500 2 0 {name=l322 lab=vss}
T {m=2: 2 lsb. one switch set and one mirror a unit,
so the drain capacitance a bit hangs on a sum grows with its weight} 510 1550 0 0 0.2 0.2 {}
T {bit 2} 800 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MGA20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l323 lab=code2b_q}
C {lab_pin.sym} 820 870 2 0 {name=l324 lab=vdd}
C {lab_pin.sym} 820 930 2 0 {name=l325 lab=enp2_m}
C {lab_pin.sym} 820 900 2 0 {name=l326 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 980 0 0 {name=MGB20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 980 0 0 {name=l327 lab=sign_q}
C {lab_pin.sym} 820 950 2 0 {name=l328 lab=enp2_m}
C {lab_pin.sym} 820 1010 2 0 {name=l329 lab=enp2}
C {lab_pin.sym} 820 980 2 0 {name=l330 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1060 0 0 {name=MGC20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1060 0 0 {name=l331 lab=code2b_q}
C {lab_pin.sym} 820 1030 2 0 {name=l332 lab=enp2}
C {lab_pin.sym} 820 1090 2 0 {name=l333 lab=vss}
C {lab_pin.sym} 820 1060 2 0 {name=l334 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1140 0 0 {name=MGD20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1140 0 0 {name=l335 lab=sign_q}
C {lab_pin.sym} 820 1110 2 0 {name=l336 lab=enp2}
C {lab_pin.sym} 820 1170 2 0 {name=l337 lab=vss}
C {lab_pin.sym} 820 1140 2 0 {name=l338 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 900 0 0 {name=MGA21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 930 900 0 0 {name=l339 lab=code2b_q}
C {lab_pin.sym} 970 870 2 0 {name=l340 lab=vdd}
C {lab_pin.sym} 970 930 2 0 {name=l341 lab=enn2_m}
C {lab_pin.sym} 970 900 2 0 {name=l342 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 980 0 0 {name=MGB21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 930 980 0 0 {name=l343 lab=signb_q}
C {lab_pin.sym} 970 950 2 0 {name=l344 lab=enn2_m}
C {lab_pin.sym} 970 1010 2 0 {name=l345 lab=enn2}
C {lab_pin.sym} 970 980 2 0 {name=l346 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 1060 0 0 {name=MGC21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 1060 0 0 {name=l347 lab=code2b_q}
C {lab_pin.sym} 970 1030 2 0 {name=l348 lab=enn2}
C {lab_pin.sym} 970 1090 2 0 {name=l349 lab=vss}
C {lab_pin.sym} 970 1060 2 0 {name=l350 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 1140 0 0 {name=MGD21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 1140 0 0 {name=l351 lab=signb_q}
C {lab_pin.sym} 970 1110 2 0 {name=l352 lab=enn2}
C {lab_pin.sym} 970 1170 2 0 {name=l353 lab=vss}
C {lab_pin.sym} 970 1140 2 0 {name=l354 lab=vss}
T {minimum nor gates: enp = code and not sign,
enn = code and sign, static between codes} 800 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1300 0 0 {name=l355 lab=enp2}
C {lab_pin.sym} 820 1270 2 0 {name=l356 lab=sump}
C {lab_pin.sym} 820 1330 2 0 {name=l357 lab=d2}
C {lab_pin.sym} 820 1300 2 0 {name=l358 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 1300 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 1300 0 0 {name=l359 lab=enn2}
C {lab_pin.sym} 970 1270 2 0 {name=l360 lab=sumn}
C {lab_pin.sym} 970 1330 2 0 {name=l361 lab=d2}
C {lab_pin.sym} 970 1300 2 0 {name=l362 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MX2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1400 0 0 {name=l363 lab=code2b_q}
C {lab_pin.sym} 820 1370 2 0 {name=l364 lab=vdd}
C {lab_pin.sym} 820 1430 2 0 {name=l365 lab=d2}
C {lab_pin.sym} 820 1400 2 0 {name=l366 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MU2 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l367 lab=nbias}
C {lab_pin.sym} 820 1470 2 0 {name=l368 lab=d2}
C {lab_pin.sym} 820 1530 2 0 {name=l369 lab=vss}
C {lab_pin.sym} 820 1500 2 0 {name=l370 lab=vss}
T {m=4: 4 lsb. one switch set and one mirror a unit,
so the drain capacitance a bit hangs on a sum grows with its weight} 860 1550 0 0 0.2 0.2 {}
T {bit 3} 1150 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 900 0 0 {name=MGA30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1130 900 0 0 {name=l371 lab=code3b_q}
C {lab_pin.sym} 1170 870 2 0 {name=l372 lab=vdd}
C {lab_pin.sym} 1170 930 2 0 {name=l373 lab=enp3_m}
C {lab_pin.sym} 1170 900 2 0 {name=l374 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 980 0 0 {name=MGB30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1130 980 0 0 {name=l375 lab=sign_q}
C {lab_pin.sym} 1170 950 2 0 {name=l376 lab=enp3_m}
C {lab_pin.sym} 1170 1010 2 0 {name=l377 lab=enp3}
C {lab_pin.sym} 1170 980 2 0 {name=l378 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 1060 0 0 {name=MGC30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 1060 0 0 {name=l379 lab=code3b_q}
C {lab_pin.sym} 1170 1030 2 0 {name=l380 lab=enp3}
C {lab_pin.sym} 1170 1090 2 0 {name=l381 lab=vss}
C {lab_pin.sym} 1170 1060 2 0 {name=l382 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 1140 0 0 {name=MGD30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 1140 0 0 {name=l383 lab=sign_q}
C {lab_pin.sym} 1170 1110 2 0 {name=l384 lab=enp3}
C {lab_pin.sym} 1170 1170 2 0 {name=l385 lab=vss}
C {lab_pin.sym} 1170 1140 2 0 {name=l386 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 900 0 0 {name=MGA31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 900 0 0 {name=l387 lab=code3b_q}
C {lab_pin.sym} 1320 870 2 0 {name=l388 lab=vdd}
C {lab_pin.sym} 1320 930 2 0 {name=l389 lab=enn3_m}
C {lab_pin.sym} 1320 900 2 0 {name=l390 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 980 0 0 {name=MGB31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 980 0 0 {name=l391 lab=signb_q}
C {lab_pin.sym} 1320 950 2 0 {name=l392 lab=enn3_m}
C {lab_pin.sym} 1320 1010 2 0 {name=l393 lab=enn3}
C {lab_pin.sym} 1320 980 2 0 {name=l394 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1060 0 0 {name=MGC31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1060 0 0 {name=l395 lab=code3b_q}
C {lab_pin.sym} 1320 1030 2 0 {name=l396 lab=enn3}
C {lab_pin.sym} 1320 1090 2 0 {name=l397 lab=vss}
C {lab_pin.sym} 1320 1060 2 0 {name=l398 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1140 0 0 {name=MGD31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1140 0 0 {name=l399 lab=signb_q}
C {lab_pin.sym} 1320 1110 2 0 {name=l400 lab=enn3}
C {lab_pin.sym} 1320 1170 2 0 {name=l401 lab=vss}
C {lab_pin.sym} 1320 1140 2 0 {name=l402 lab=vss}
T {minimum nor gates: enp = code and not sign,
enn = code and sign, static between codes} 1150 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 1300 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 1300 0 0 {name=l403 lab=enp3}
C {lab_pin.sym} 1170 1270 2 0 {name=l404 lab=sump}
C {lab_pin.sym} 1170 1330 2 0 {name=l405 lab=d3}
C {lab_pin.sym} 1170 1300 2 0 {name=l406 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1300 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1300 0 0 {name=l407 lab=enn3}
C {lab_pin.sym} 1320 1270 2 0 {name=l408 lab=sumn}
C {lab_pin.sym} 1320 1330 2 0 {name=l409 lab=d3}
C {lab_pin.sym} 1320 1300 2 0 {name=l410 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 1400 0 0 {name=MX3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 1400 0 0 {name=l411 lab=code3b_q}
C {lab_pin.sym} 1170 1370 2 0 {name=l412 lab=vdd}
C {lab_pin.sym} 1170 1430 2 0 {name=l413 lab=d3}
C {lab_pin.sym} 1170 1400 2 0 {name=l414 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 1500 0 0 {name=MU3 l=1u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 1500 0 0 {name=l415 lab=nbias}
C {lab_pin.sym} 1170 1470 2 0 {name=l416 lab=d3}
C {lab_pin.sym} 1170 1530 2 0 {name=l417 lab=vss}
C {lab_pin.sym} 1170 1500 2 0 {name=l418 lab=vss}
T {m=8: 8 lsb. one switch set and one mirror a unit,
so the drain capacitance a bit hangs on a sum grows with its weight} 1210 1550 0 0 0.2 0.2 {}
T {bit 4} 1500 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MGA40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 900 0 0 {name=l419 lab=code4b_q}
C {lab_pin.sym} 1520 870 2 0 {name=l420 lab=vdd}
C {lab_pin.sym} 1520 930 2 0 {name=l421 lab=enp4_m}
C {lab_pin.sym} 1520 900 2 0 {name=l422 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 980 0 0 {name=MGB40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 980 0 0 {name=l423 lab=sign_q}
C {lab_pin.sym} 1520 950 2 0 {name=l424 lab=enp4_m}
C {lab_pin.sym} 1520 1010 2 0 {name=l425 lab=enp4}
C {lab_pin.sym} 1520 980 2 0 {name=l426 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1060 0 0 {name=MGC40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1060 0 0 {name=l427 lab=code4b_q}
C {lab_pin.sym} 1520 1030 2 0 {name=l428 lab=enp4}
C {lab_pin.sym} 1520 1090 2 0 {name=l429 lab=vss}
C {lab_pin.sym} 1520 1060 2 0 {name=l430 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1140 0 0 {name=MGD40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1140 0 0 {name=l431 lab=sign_q}
C {lab_pin.sym} 1520 1110 2 0 {name=l432 lab=enp4}
C {lab_pin.sym} 1520 1170 2 0 {name=l433 lab=vss}
C {lab_pin.sym} 1520 1140 2 0 {name=l434 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 900 0 0 {name=MGA41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 900 0 0 {name=l435 lab=code4b_q}
C {lab_pin.sym} 1670 870 2 0 {name=l436 lab=vdd}
C {lab_pin.sym} 1670 930 2 0 {name=l437 lab=enn4_m}
C {lab_pin.sym} 1670 900 2 0 {name=l438 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 980 0 0 {name=MGB41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 980 0 0 {name=l439 lab=signb_q}
C {lab_pin.sym} 1670 950 2 0 {name=l440 lab=enn4_m}
C {lab_pin.sym} 1670 1010 2 0 {name=l441 lab=enn4}
C {lab_pin.sym} 1670 980 2 0 {name=l442 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1060 0 0 {name=MGC41 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 1060 0 0 {name=l443 lab=code4b_q}
C {lab_pin.sym} 1670 1030 2 0 {name=l444 lab=enn4}
C {lab_pin.sym} 1670 1090 2 0 {name=l445 lab=vss}
C {lab_pin.sym} 1670 1060 2 0 {name=l446 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1140 0 0 {name=MGD41 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 1140 0 0 {name=l447 lab=signb_q}
C {lab_pin.sym} 1670 1110 2 0 {name=l448 lab=enn4}
C {lab_pin.sym} 1670 1170 2 0 {name=l449 lab=vss}
C {lab_pin.sym} 1670 1140 2 0 {name=l450 lab=vss}
T {minimum nor gates: enp = code and not sign,
enn = code and sign, static between codes} 1500 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1300 0 0 {name=l451 lab=enp4}
C {lab_pin.sym} 1520 1270 2 0 {name=l452 lab=sump}
C {lab_pin.sym} 1520 1330 2 0 {name=l453 lab=d4}
C {lab_pin.sym} 1520 1300 2 0 {name=l454 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1300 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 1300 0 0 {name=l455 lab=enn4}
C {lab_pin.sym} 1670 1270 2 0 {name=l456 lab=sumn}
C {lab_pin.sym} 1670 1330 2 0 {name=l457 lab=d4}
C {lab_pin.sym} 1670 1300 2 0 {name=l458 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MX4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1400 0 0 {name=l459 lab=code4b_q}
C {lab_pin.sym} 1520 1370 2 0 {name=l460 lab=vdd}
C {lab_pin.sym} 1520 1430 2 0 {name=l461 lab=d4}
C {lab_pin.sym} 1520 1400 2 0 {name=l462 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MU4 l=1u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1500 0 0 {name=l463 lab=nbias}
C {lab_pin.sym} 1520 1470 2 0 {name=l464 lab=d4}
C {lab_pin.sym} 1520 1530 2 0 {name=l465 lab=vss}
C {lab_pin.sym} 1520 1500 2 0 {name=l466 lab=vss}
T {m=16: 16 lsb. one switch set and one mirror a unit,
so the drain capacitance a bit hangs on a sum grows with its weight} 1560 1550 0 0 0.2 0.2 {}

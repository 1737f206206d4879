v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm latch, nmos input} -300 -120 0 0 0.4 0.4 {}
T {inp wins: thp falls first, latp falls, op pulses high} -300 -80 0 0 0.25 0.25 {}
C {ipin.sym} -300 50 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 100 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 150 0 0 {name=p3 lab=clk}
C {opin.sym} -250 200 0 0 {name=p4 lab=op}
C {opin.sym} -250 250 0 0 {name=p5 lab=on}
C {iopin.sym} -300 300 0 0 {name=p6 lab=thp}
C {iopin.sym} -300 350 0 0 {name=p7 lab=thn}
C {iopin.sym} -300 400 0 0 {name=p8 lab=trp}
C {iopin.sym} -300 450 0 0 {name=p9 lab=trn}
C {iopin.sym} -300 500 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 550 0 0 {name=p11 lab=vss}

T {split tail} 100 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=M0P l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 600 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 120 570 2 0 {name=l2 lab=tailp}
C {lab_pin.sym} 120 630 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 600 2 0 {name=l4 lab=vss}
T {w=4u each: stays in triode so the pair, not the tail, sets the current} 100 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M0N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 520 570 2 0 {name=l6 lab=tailn}
C {lab_pin.sym} 520 630 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 600 2 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=RB w=1e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l9 lab=tailp}
C {lab_pin.sym} 300 630 0 0 {name=l10 lab=tailn}
T {about 300 ohm: differential degeneration cuts
the pair's gm most at the fast corner, so the
dac steps in mV spread less over the corners} 240 700 0 0 0.2 0.2 {}

T {input pair} 100 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 450 0 0 {name=M1 l=0.2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 450 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 120 420 2 0 {name=l12 lab=thp}
C {lab_pin.sym} 120 480 2 0 {name=l13 lab=tailp}
C {lab_pin.sym} 120 450 2 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=M2 l=0.2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 520 420 2 0 {name=l16 lab=thn}
C {lab_pin.sym} 520 480 2 0 {name=l17 lab=tailn}
C {lab_pin.sym} 520 450 2 0 {name=l18 lab=vss}
T {w=6u l=0.2u: area and length for offset,
20 mV resolves in about 380 ps at slow} 200 420 0 0 0.2 0.2 {}

T {regenerative pair} 100 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=M3 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 300 0 0 {name=l19 lab=latn}
C {lab_pin.sym} 120 270 2 0 {name=l20 lab=latp}
C {lab_pin.sym} 120 330 2 0 {name=l21 lab=thp}
C {lab_pin.sym} 120 300 2 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M4 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l23 lab=latp}
C {lab_pin.sym} 520 270 2 0 {name=l24 lab=latn}
C {lab_pin.sym} 520 330 2 0 {name=l25 lab=thn}
C {lab_pin.sym} 520 300 2 0 {name=l26 lab=vss}
T {w=2u l=0.2u: a third of the pair keeps
the integrating nodes light, l for matching} 200 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 150 0 0 {name=M5 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 150 0 0 {name=l27 lab=latn}
C {lab_pin.sym} 120 120 2 0 {name=l28 lab=vdd}
C {lab_pin.sym} 120 180 2 0 {name=l29 lab=latp}
C {lab_pin.sym} 120 150 2 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 150 0 0 {name=M6 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 150 0 0 {name=l31 lab=latp}
C {lab_pin.sym} 520 120 2 0 {name=l32 lab=vdd}
C {lab_pin.sym} 520 180 2 0 {name=l33 lab=latn}
C {lab_pin.sym} 520 150 2 0 {name=l34 lab=vdd}
T {w=2u l=0.2u: same size as the nmos half,
holds the winning node at vdd} 200 120 0 0 0.2 0.2 {}

T {precharge while clk is low} 800 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 150 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 820 120 2 0 {name=l36 lab=vdd}
C {lab_pin.sym} 820 180 2 0 {name=l37 lab=latp}
C {lab_pin.sym} 820 150 2 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 150 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 1020 120 2 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1020 180 2 0 {name=l41 lab=latn}
C {lab_pin.sym} 1020 150 2 0 {name=l42 lab=vdd}
T {w=1u: resets the latch nodes, and with
them op and on, once clk falls} 800 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 320 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 820 290 2 0 {name=l44 lab=vdd}
C {lab_pin.sym} 820 350 2 0 {name=l45 lab=thp}
C {lab_pin.sym} 820 320 2 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 320 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 320 0 0 {name=l47 lab=clk}
C {lab_pin.sym} 1020 290 2 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1020 350 2 0 {name=l49 lab=thn}
C {lab_pin.sym} 1020 320 2 0 {name=l50 lab=vdd}
T {w=1u: integrating nodes and the dac
outputs settle within the precharge half} 800 370 0 0 0.2 0.2 {}

T {trim ports} 800 470 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 800 550 0 0 {name=R1 w=2e-6 l=0.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 520 0 0 {name=l51 lab=thp}
C {lab_pin.sym} 800 580 0 0 {name=l52 lab=trp}
C {sg13g2_pr/rsil.sym} 1000 550 0 0 {name=R2 w=2e-6 l=0.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 520 0 0 {name=l53 lab=thn}
C {lab_pin.sym} 1000 580 0 0 {name=l54 lab=trn}
T {about 6 ohm link: the trim dac gets its own
port on the integrating node, which a netlist
can't give one net under two names} 800 620 0 0 0.2 0.2 {}

T {return-to-zero outputs} 1300 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 150 0 0 {name=M12 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 150 0 0 {name=l55 lab=latp}
C {lab_pin.sym} 1320 120 2 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1320 180 2 0 {name=l57 lab=op}
C {lab_pin.sym} 1320 150 2 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 280 0 0 {name=M11 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 280 0 0 {name=l59 lab=latp}
C {lab_pin.sym} 1320 250 2 0 {name=l60 lab=op}
C {lab_pin.sym} 1320 310 2 0 {name=l61 lab=vss}
C {lab_pin.sym} 1320 280 2 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 150 0 0 {name=M14 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 150 0 0 {name=l63 lab=latn}
C {lab_pin.sym} 1620 120 2 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1620 180 2 0 {name=l65 lab=on}
C {lab_pin.sym} 1620 150 2 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 280 0 0 {name=M13 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 280 0 0 {name=l67 lab=latn}
C {lab_pin.sym} 1620 250 2 0 {name=l68 lab=on}
C {lab_pin.sym} 1620 310 2 0 {name=l69 lab=vss}
C {lab_pin.sym} 1620 280 2 0 {name=l70 lab=vss}
T {p 1.8u n 6u: the p to n ratio of 0.3 switches
near 0.4 V, below the latch's metastable level
(about 0.55 V), so an undecided latch leaves both
outputs low. three times the first size drives
30 fF of drawn wire plus the pd and mux gates} 1300 350 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand-nand and-or, rest low in gives rest low out} 200 -520 0 0 0.3 0.3 {}
T {sel = 1 passes a, sel = 0 passes b} 200 -480 0 0 0.2 0.2 {}
T {the select is taken only while all four inputs rest low, so a select that moves during the reset tail of the slicer outputs cannot pass the other slicer} 200 -460 0 0 0.2 0.2 {}
C {ipin.sym} 40 -400 0 0 {name=p1 lab=ap}
C {ipin.sym} 40 -370 0 0 {name=p2 lab=an}
C {ipin.sym} 40 -340 0 0 {name=p3 lab=bp}
C {ipin.sym} 40 -310 0 0 {name=p4 lab=bn}
C {ipin.sym} 40 -280 0 0 {name=p5 lab=sel}
C {ipin.sym} 40 -250 0 0 {name=p6 lab=selb}
C {opin.sym} 40 -220 0 0 {name=p7 lab=yp}
C {opin.sym} 40 -190 0 0 {name=p8 lab=yn}
C {iopin.sym} 40 -160 0 1 {name=p9 lab=vdd}
C {iopin.sym} 40 -130 0 1 {name=p10 lab=vss}
T {nap = nand(ap, sel)} 200 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -340 0 0 {name=MP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {rise only at reset, small to spare the slicer load} 120 -390 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -370 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -340 0 0 {name=l2 lab=ap}
C {lab_pin.sym} 220 -310 0 1 {name=l3 lab=nap}
C {lab_pin.sym} 220 -340 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -340 0 0 {name=MP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {half of MP1, light load on the select} 350 -390 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 -370 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 300 -340 0 0 {name=l6 lab=seli}
C {lab_pin.sym} 340 -310 0 1 {name=l7 lab=nap}
C {lab_pin.sym} 340 -340 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -220 0 0 {name=MN1
l=0.13u
w=2.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {data input at the top, its fall is the timed edge; 2.8u halves the fall into the drawn wire and gate load} 240 -230 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -250 0 1 {name=l9 lab=nap}
C {lab_pin.sym} 180 -220 0 0 {name=l10 lab=ap}
C {lab_pin.sym} 220 -190 0 1 {name=l11 lab=sap}
C {lab_pin.sym} 220 -220 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -140 0 0 {name=MN2
l=0.13u
w=2.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {seli settles first, as MN1} 240 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -170 0 1 {name=l13 lab=sap}
C {lab_pin.sym} 180 -140 0 0 {name=l14 lab=seli}
C {lab_pin.sym} 220 -110 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 -140 0 1 {name=l16 lab=vss}
T {nbp = nand(bp, selb)} 500 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -340 0 0 {name=MP3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {as MP1} 450 -390 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -370 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 480 -340 0 0 {name=l18 lab=bp}
C {lab_pin.sym} 520 -310 0 1 {name=l19 lab=nbp}
C {lab_pin.sym} 520 -340 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -340 0 0 {name=MP4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {as MP2} 650 -390 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 -370 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 600 -340 0 0 {name=l22 lab=selbi}
C {lab_pin.sym} 640 -310 0 1 {name=l23 lab=nbp}
C {lab_pin.sym} 640 -340 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -220 0 0 {name=MN3
l=0.13u
w=2.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {as MN1} 540 -230 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -250 0 1 {name=l25 lab=nbp}
C {lab_pin.sym} 480 -220 0 0 {name=l26 lab=bp}
C {lab_pin.sym} 520 -190 0 1 {name=l27 lab=sbp}
C {lab_pin.sym} 520 -220 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -140 0 0 {name=MN4
l=0.13u
w=2.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {as MN2} 540 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -170 0 1 {name=l29 lab=sbp}
C {lab_pin.sym} 480 -140 0 0 {name=l30 lab=selbi}
C {lab_pin.sym} 520 -110 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 520 -140 0 1 {name=l32 lab=vss}
T {yp = nand(nap, nbp)} 800 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -340 0 0 {name=MP5
l=0.13u
w=2.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {timed rise into the latch set input and wire} 750 -390 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -370 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 780 -340 0 0 {name=l34 lab=nap}
C {lab_pin.sym} 820 -310 0 1 {name=l35 lab=yp}
C {lab_pin.sym} 820 -340 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -340 0 0 {name=MP6
l=0.13u
w=2.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {as MP5} 950 -390 0 0 0.15 0.15 {}
C {lab_pin.sym} 940 -370 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 900 -340 0 0 {name=l38 lab=nbp}
C {lab_pin.sym} 940 -310 0 1 {name=l39 lab=yp}
C {lab_pin.sym} 940 -340 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -220 0 0 {name=MN5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {fall only at reset, not timed} 840 -230 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -250 0 1 {name=l41 lab=yp}
C {lab_pin.sym} 780 -220 0 0 {name=l42 lab=nap}
C {lab_pin.sym} 820 -190 0 1 {name=l43 lab=syp}
C {lab_pin.sym} 820 -220 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -140 0 0 {name=MN6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {as MN5} 840 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -170 0 1 {name=l45 lab=syp}
C {lab_pin.sym} 780 -140 0 0 {name=l46 lab=nbp}
C {lab_pin.sym} 820 -110 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 820 -140 0 1 {name=l48 lab=vss}
T {nan = nand(an, sel)} 200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MP7
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {as MP1} 120 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 180 60 0 0 {name=l50 lab=an}
C {lab_pin.sym} 220 90 0 1 {name=l51 lab=nan}
C {lab_pin.sym} 220 60 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 60 0 0 {name=MP8
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {as MP2} 350 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 300 60 0 0 {name=l54 lab=seli}
C {lab_pin.sym} 340 90 0 1 {name=l55 lab=nan}
C {lab_pin.sym} 340 60 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 180 0 0 {name=MN7
l=0.13u
w=2.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {as MN1} 240 170 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 150 0 1 {name=l57 lab=nan}
C {lab_pin.sym} 180 180 0 0 {name=l58 lab=an}
C {lab_pin.sym} 220 210 0 1 {name=l59 lab=san}
C {lab_pin.sym} 220 180 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MN8
l=0.13u
w=2.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {as MN2} 240 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 230 0 1 {name=l61 lab=san}
C {lab_pin.sym} 180 260 0 0 {name=l62 lab=seli}
C {lab_pin.sym} 220 290 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 220 260 0 1 {name=l64 lab=vss}
T {nbn = nand(bn, selb)} 500 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 60 0 0 {name=MP9
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {as MP1} 450 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 480 60 0 0 {name=l66 lab=bn}
C {lab_pin.sym} 520 90 0 1 {name=l67 lab=nbn}
C {lab_pin.sym} 520 60 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 60 0 0 {name=MP10
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {as MP2} 650 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 30 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 600 60 0 0 {name=l70 lab=selbi}
C {lab_pin.sym} 640 90 0 1 {name=l71 lab=nbn}
C {lab_pin.sym} 640 60 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 180 0 0 {name=MN9
l=0.13u
w=2.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {as MN1} 540 170 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 150 0 1 {name=l73 lab=nbn}
C {lab_pin.sym} 480 180 0 0 {name=l74 lab=bn}
C {lab_pin.sym} 520 210 0 1 {name=l75 lab=sbn}
C {lab_pin.sym} 520 180 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=MN10
l=0.13u
w=2.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {as MN2} 540 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 230 0 1 {name=l77 lab=sbn}
C {lab_pin.sym} 480 260 0 0 {name=l78 lab=selbi}
C {lab_pin.sym} 520 290 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 520 260 0 1 {name=l80 lab=vss}
T {yn = nand(nan, nbn)} 800 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 60 0 0 {name=MP11
l=0.13u
w=2.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {as MP5, into the latch reset input} 750 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 780 60 0 0 {name=l82 lab=nan}
C {lab_pin.sym} 820 90 0 1 {name=l83 lab=yn}
C {lab_pin.sym} 820 60 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 60 0 0 {name=MP12
l=0.13u
w=2.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {as MP5} 950 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 940 30 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 900 60 0 0 {name=l86 lab=nbn}
C {lab_pin.sym} 940 90 0 1 {name=l87 lab=yn}
C {lab_pin.sym} 940 60 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=MN11
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {as MN5} 840 170 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 150 0 1 {name=l89 lab=yn}
C {lab_pin.sym} 780 180 0 0 {name=l90 lab=nan}
C {lab_pin.sym} 820 210 0 1 {name=l91 lab=syn}
C {lab_pin.sym} 820 180 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=MN12
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {as MN5} 840 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 230 0 1 {name=l93 lab=syn}
C {lab_pin.sym} 780 260 0 0 {name=l94 lab=nbn}
C {lab_pin.sym} 820 290 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 820 260 0 1 {name=l96 lab=vss}
T {rest = nor(ap, an, bp, bn)} 1200 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -340 0 0 {name=MP13 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four in series, rest rises in the reset half, not timed} 1270 -360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -370 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1180 -340 0 0 {name=l98 lab=ap}
C {lab_pin.sym} 1220 -310 0 1 {name=l99 lab=r1}
C {lab_pin.sym} 1220 -340 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -220 0 0 {name=MP14 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP13} 1270 -240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -250 0 1 {name=l101 lab=r1}
C {lab_pin.sym} 1180 -220 0 0 {name=l102 lab=an}
C {lab_pin.sym} 1220 -190 0 1 {name=l103 lab=r2}
C {lab_pin.sym} 1220 -220 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP15 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP13} 1270 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -130 0 1 {name=l105 lab=r2}
C {lab_pin.sym} 1180 -100 0 0 {name=l106 lab=bp}
C {lab_pin.sym} 1220 -70 0 1 {name=l107 lab=r3}
C {lab_pin.sym} 1220 -100 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 20 0 0 {name=MP16 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP13} 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -10 0 1 {name=l109 lab=r3}
C {lab_pin.sym} 1180 20 0 0 {name=l110 lab=bn}
C {lab_pin.sym} 1220 50 0 1 {name=l111 lab=rest}
C {lab_pin.sym} 1220 20 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -340 0 0 {name=MN13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, closes the select latch long before the select can move} 1470 -360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -370 0 1 {name=l113 lab=rest}
C {lab_pin.sym} 1380 -340 0 0 {name=l114 lab=ap}
C {lab_pin.sym} 1420 -310 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1420 -340 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -220 0 0 {name=MN14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN13} 1470 -240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -250 0 1 {name=l117 lab=rest}
C {lab_pin.sym} 1380 -220 0 0 {name=l118 lab=an}
C {lab_pin.sym} 1420 -190 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1420 -220 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MN15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN13} 1470 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -130 0 1 {name=l121 lab=rest}
C {lab_pin.sym} 1380 -100 0 0 {name=l122 lab=bp}
C {lab_pin.sym} 1420 -70 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1420 -100 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 20 0 0 {name=MN16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN13} 1470 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -10 0 1 {name=l125 lab=rest}
C {lab_pin.sym} 1380 20 0 0 {name=l126 lab=bn}
C {lab_pin.sym} 1420 50 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1420 20 0 1 {name=l128 lab=vss}
T {select latch, open while rest is high} 1600 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -340 0 0 {name=MP17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {local inverter, minimum} 1670 -360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -370 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1580 -340 0 0 {name=l130 lab=rest}
C {lab_pin.sym} 1620 -310 0 1 {name=l131 lab=restb}
C {lab_pin.sym} 1620 -340 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -220 0 0 {name=MN17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1670 -240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -250 0 1 {name=l133 lab=restb}
C {lab_pin.sym} 1580 -220 0 0 {name=l134 lab=rest}
C {lab_pin.sym} 1620 -190 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1620 -220 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -340 0 0 {name=MN18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass gate, seli in 20 ps, beats the keeper} 1870 -360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -370 0 1 {name=l137 lab=sel}
C {lab_pin.sym} 1780 -340 0 0 {name=l138 lab=rest}
C {lab_pin.sym} 1820 -310 0 1 {name=l139 lab=seli}
C {lab_pin.sym} 1820 -340 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -220 0 0 {name=MP18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MN18} 1870 -240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -250 0 1 {name=l141 lab=sel}
C {lab_pin.sym} 1780 -220 0 0 {name=l142 lab=restb}
C {lab_pin.sym} 1820 -190 0 1 {name=l143 lab=seli}
C {lab_pin.sym} 1820 -220 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -340 0 0 {name=MN19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN18} 2070 -360 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -370 0 1 {name=l145 lab=selb}
C {lab_pin.sym} 1980 -340 0 0 {name=l146 lab=rest}
C {lab_pin.sym} 2020 -310 0 1 {name=l147 lab=selbi}
C {lab_pin.sym} 2020 -340 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -220 0 0 {name=MP19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MN18} 2070 -240 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -250 0 1 {name=l149 lab=selb}
C {lab_pin.sym} 1980 -220 0 0 {name=l150 lab=restb}
C {lab_pin.sym} 2020 -190 0 1 {name=l151 lab=selbi}
C {lab_pin.sym} 2020 -220 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -60 0 0 {name=MP20 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper, loses to the pass gates} 1870 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -90 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1780 -60 0 0 {name=l154 lab=selbi}
C {lab_pin.sym} 1820 -30 0 1 {name=l155 lab=seli}
C {lab_pin.sym} 1820 -60 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=MN20 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP20} 1870 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 30 0 1 {name=l157 lab=seli}
C {lab_pin.sym} 1780 60 0 0 {name=l158 lab=selbi}
C {lab_pin.sym} 1820 90 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1820 60 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -60 0 0 {name=MP21 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP20} 2070 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -90 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1980 -60 0 0 {name=l162 lab=seli}
C {lab_pin.sym} 2020 -30 0 1 {name=l163 lab=selbi}
C {lab_pin.sym} 2020 -60 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 60 0 0 {name=MN21 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP20} 2070 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 30 0 1 {name=l165 lab=selbi}
C {lab_pin.sym} 1980 60 0 0 {name=l166 lab=seli}
C {lab_pin.sym} 2020 90 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2020 60 0 1 {name=l168 lab=vss}

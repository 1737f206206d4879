v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nor latch, both inputs rest low} 180 -440 0 0 0.3 0.3 {}
T {q = nor(r, qb), qb = nor(s, q)} 180 -400 0 0 0.2 0.2 {}
T {the series pull-ups only hold, the set and reset edges come from MN1, MN3, MP5 and MP6} 180 -370 0 0 0.2 0.2 {}
C {ipin.sym} 40 -300 0 0 {name=p1 lab=s}
C {ipin.sym} 40 -260 0 0 {name=p2 lab=r}
C {opin.sym} 40 -220 0 0 {name=p3 lab=q}
C {opin.sym} 40 -180 0 0 {name=p4 lab=qb}
C {iopin.sym} 40 -140 0 1 {name=p5 lab=vdd}
C {iopin.sym} 40 -100 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -260 0 0 {name=MP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {hold only, small} 260 -290 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -290 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -260 0 0 {name=l2 lab=r}
C {lab_pin.sym} 220 -230 0 1 {name=l3 lab=pq}
C {lab_pin.sym} 220 -260 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=MP2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {as MP1} 260 -190 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -190 0 1 {name=l5 lab=pq}
C {lab_pin.sym} 180 -160 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 220 -130 0 1 {name=l7 lab=q}
C {lab_pin.sym} 220 -160 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -40 0 0 {name=MN1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {reset edge, q fall into 25 fF in one stage} 200 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -70 0 1 {name=l9 lab=q}
C {lab_pin.sym} 180 -40 0 0 {name=l10 lab=r}
C {lab_pin.sym} 220 -10 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 -40 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -40 0 0 {name=MN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {hold only, loses to MP5} 360 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 -70 0 1 {name=l13 lab=q}
C {lab_pin.sym} 340 -40 0 0 {name=l14 lab=qb}
C {lab_pin.sym} 380 -10 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 380 -40 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -260 0 0 {name=MP3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {mirror of MP1} 660 -290 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -290 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -260 0 0 {name=l18 lab=s}
C {lab_pin.sym} 620 -230 0 1 {name=l19 lab=pqb}
C {lab_pin.sym} 620 -260 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=MP4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {mirror of MP2} 660 -190 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -190 0 1 {name=l21 lab=pqb}
C {lab_pin.sym} 580 -160 0 0 {name=l22 lab=q}
C {lab_pin.sym} 620 -130 0 1 {name=l23 lab=qb}
C {lab_pin.sym} 620 -160 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -40 0 0 {name=MN3
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {set edge, as MN1} 600 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -70 0 1 {name=l25 lab=qb}
C {lab_pin.sym} 580 -40 0 0 {name=l26 lab=s}
C {lab_pin.sym} 620 -10 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 -40 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -40 0 0 {name=MN4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {hold only, loses to MP6} 760 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 780 -70 0 1 {name=l29 lab=qb}
C {lab_pin.sym} 740 -40 0 0 {name=l30 lab=q}
C {lab_pin.sym} 780 -10 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 780 -40 0 1 {name=l32 lab=vss}
T {set and reset pull-ups} 980 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -260 0 0 {name=MP5
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {q rise into 25 fF of select, flop and wire} 1060 -290 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -290 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 980 -260 0 0 {name=l34 lab=sb}
C {lab_pin.sym} 1020 -230 0 1 {name=l35 lab=q}
C {lab_pin.sym} 1020 -260 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -260 0 0 {name=MP6
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {as MP5 for qb} 1360 -290 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -290 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1280 -260 0 0 {name=l38 lab=rb}
C {lab_pin.sym} 1320 -230 0 1 {name=l39 lab=qb}
C {lab_pin.sym} 1320 -260 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MP7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {drives the MP5 gate, rest high} 1060 -130 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -130 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=l42 lab=s}
C {lab_pin.sym} 1020 -70 0 1 {name=l43 lab=sb}
C {lab_pin.sym} 1020 -100 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 20 0 0 {name=MN5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {timed fall of sb} 1060 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -10 0 1 {name=l45 lab=sb}
C {lab_pin.sym} 980 20 0 0 {name=l46 lab=s}
C {lab_pin.sym} 1020 50 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1020 20 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MP8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {as MP7 for MP6} 1360 -130 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -130 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1280 -100 0 0 {name=l50 lab=r}
C {lab_pin.sym} 1320 -70 0 1 {name=l51 lab=rb}
C {lab_pin.sym} 1320 -100 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 20 0 0 {name=MN6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {as MN5} 1360 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -10 0 1 {name=l53 lab=rb}
C {lab_pin.sym} 1280 20 0 0 {name=l54 lab=r}
C {lab_pin.sym} 1320 50 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1320 20 0 1 {name=l56 lab=vss}

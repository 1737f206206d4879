v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loads} 260 -980 0 0 0.4 0.4 {}
T {input pair and tails} 260 -780 0 0 0.4 0.4 {}
T {degeneration} 860 -780 0 0 0.4 0.4 {}
T {boost capacitors} 860 -560 0 0 0.4 0.4 {}
T {same as M1} 680 -740 0 0 0.2 0.2 {}
T {same as M3} 680 -580 0 0 0.2 0.2 {}
T {same as M5} 1280 -420 0 0 0.2 0.2 {}
T {same as M7} 1880 -420 0 0 0.2 0.2 {}
T {same as R1} 700 -940 0 0 0.2 0.2 {}
T {same as C2} 1300 -520 0 0 0.2 0.2 {}
T {same as C4} 1900 -520 0 0 0.2 0.2 {}
C {ipin.sym} 60 -960 0 0 {name=p1 lab=inp}
C {ipin.sym} 60 -930 0 0 {name=p2 lab=inn}
C {opin.sym} 60 -900 0 0 {name=p3 lab=outp}
C {opin.sym} 60 -870 0 0 {name=p4 lab=outn}
C {ipin.sym} 60 -840 0 0 {name=p5 lab=boost0}
C {ipin.sym} 60 -810 0 0 {name=p6 lab=boost1}
C {ipin.sym} 60 -780 0 0 {name=p7 lab=nbias}
C {iopin.sym} 60 -750 0 0 {name=p8 lab=vdd}
C {iopin.sym} 60 -720 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rsil.sym} 300 -880 0 0 {name=R1
w=1e-6
l=32e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
T {229 ohm drops 0.23 V at 0.98 mA, so the output common mode is 0.92 to 1.02 V over the corners and the 0.5 V input keeps the pair out of triode} 320 -940 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -910 0 0 {name=p10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -850 0 0 {name=p11 sig_type=std_logic lab=outn}
C {sg13g2_pr/rsil.sym} 600 -880 0 0 {name=R2
w=1e-6
l=32e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -910 0 0 {name=p12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -850 0 0 {name=p13 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -680 0 0 {name=M1
l=0.25u
w=300u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {300 u / 0.25 u near weak inversion for 17 mS at 1 mA, 0.25 u for a lower threshold than 0.2 u, so the tail under the low input keeps its headroom at -40 C} 320 -760 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -710 0 1 {name=p14 sig_type=std_logic lab=outn}
C {lab_pin.sym} 260 -680 0 0 {name=p15 sig_type=std_logic lab=inp}
C {lab_pin.sym} 300 -680 0 1 {name=p16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -650 0 1 {name=p17 sig_type=std_logic lab=sourcep}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -680 0 0 {name=M2
l=0.25u
w=300u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 -710 0 1 {name=p18 sig_type=std_logic lab=outp}
C {lab_pin.sym} 560 -680 0 0 {name=p19 sig_type=std_logic lab=inn}
C {lab_pin.sym} 600 -680 0 1 {name=p20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -650 0 1 {name=p21 sig_type=std_logic lab=sourcen}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -520 0 0 {name=M3
l=0.5u
w=4u
ng=1
m=80
model=sg13_lv_nmos
spiceprefix=X
}
T {m=80 of the track unit at 12.5 uA each, 1 mA per tail at typical, half the density of nbias for a lower vdsat} 320 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -550 0 1 {name=p22 sig_type=std_logic lab=sourcep}
C {lab_pin.sym} 260 -520 0 0 {name=p23 sig_type=std_logic lab=track}
C {lab_pin.sym} 300 -520 0 1 {name=p24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -490 0 1 {name=p25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -520 0 0 {name=M4
l=0.5u
w=4u
ng=1
m=80
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 -550 0 1 {name=p26 sig_type=std_logic lab=sourcen}
C {lab_pin.sym} 560 -520 0 0 {name=p27 sig_type=std_logic lab=track}
C {lab_pin.sym} 600 -520 0 1 {name=p28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -490 0 1 {name=p29 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 900 -680 0 0 {name=R3
w=0.5e-6
l=46e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
T {637 ohm for -4.2 dB of dc gain, rsil so that the gain tracks the loads, low enough that 0.5 V steers the pair hard} 920 -740 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -710 0 0 {name=p30 sig_type=std_logic lab=sourcep}
C {lab_pin.sym} 900 -650 0 0 {name=p31 sig_type=std_logic lab=sourcen}
C {sg13g2_pr/cap_cmim.sym} 1200 -680 0 0 {name=C1
model=cap_cmim
w=18.5e-6
l=18.5e-6
m=1
spiceprefix=X
}
T {0.52 pF fixed, with the source parasitics gives 3.8 dB at code 0} 1220 -740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -710 0 0 {name=p32 sig_type=std_logic lab=sourcep}
C {lab_pin.sym} 1200 -650 0 0 {name=p33 sig_type=std_logic lab=sourcen}
C {sg13g2_pr/cap_cmim.sym} 900 -460 0 0 {name=C2
model=cap_cmim
w=24e-6
l=24e-6
m=2
spiceprefix=X
}
T {1.74 pF each side, 0.87 pF across the sources for boost0, scaled with the lower degeneration} 920 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -490 0 0 {name=p34 sig_type=std_logic lab=sourcep}
C {lab_pin.sym} 900 -430 0 0 {name=p35 sig_type=std_logic lab=boostp0}
C {sg13g2_pr/cap_cmim.sym} 1200 -460 0 0 {name=C3
model=cap_cmim
w=24e-6
l=24e-6
m=2
spiceprefix=X
}
C {lab_pin.sym} 1200 -490 0 0 {name=p36 sig_type=std_logic lab=sourcen}
C {lab_pin.sym} 1200 -430 0 0 {name=p37 sig_type=std_logic lab=boostn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -360 0 0 {name=M5
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {switch to vss at full vgs, 40 u keeps its on-resistance well below the 146 ohm of the capacitor at 625 MHz} 920 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -390 0 1 {name=p38 sig_type=std_logic lab=boostp0}
C {lab_pin.sym} 860 -360 0 0 {name=p39 sig_type=std_logic lab=boost0}
C {lab_pin.sym} 900 -360 0 1 {name=p40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -330 0 1 {name=p41 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -360 0 0 {name=M6
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1200 -390 0 1 {name=p42 sig_type=std_logic lab=boostn0}
C {lab_pin.sym} 1160 -360 0 0 {name=p43 sig_type=std_logic lab=boost0}
C {lab_pin.sym} 1200 -360 0 1 {name=p44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -330 0 1 {name=p45 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -460 0 0 {name=C4
model=cap_cmim
w=24e-6
l=24e-6
m=4
spiceprefix=X
}
T {twice boost0} 1520 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -490 0 0 {name=p46 sig_type=std_logic lab=sourcep}
C {lab_pin.sym} 1500 -430 0 0 {name=p47 sig_type=std_logic lab=boostp1}
C {sg13g2_pr/cap_cmim.sym} 1800 -460 0 0 {name=C5
model=cap_cmim
w=24e-6
l=24e-6
m=4
spiceprefix=X
}
C {lab_pin.sym} 1800 -490 0 0 {name=p48 sig_type=std_logic lab=sourcen}
C {lab_pin.sym} 1800 -430 0 0 {name=p49 sig_type=std_logic lab=boostn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -360 0 0 {name=M7
l=0.13u
w=40u
ng=8
m=2
model=sg13_lv_nmos
spiceprefix=X
}
T {twice boost0} 1520 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -390 0 1 {name=p50 sig_type=std_logic lab=boostp1}
C {lab_pin.sym} 1460 -360 0 0 {name=p51 sig_type=std_logic lab=boost1}
C {lab_pin.sym} 1500 -360 0 1 {name=p52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 -330 0 1 {name=p53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -360 0 0 {name=M8
l=0.13u
w=40u
ng=8
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1800 -390 0 1 {name=p54 sig_type=std_logic lab=boostn1}
C {lab_pin.sym} 1760 -360 0 0 {name=p55 sig_type=std_logic lab=boost1}
C {lab_pin.sym} 1800 -360 0 1 {name=p56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 -330 0 1 {name=p57 sig_type=std_logic lab=vss}
T {tail reference} 2060 -980 0 0 0.4 0.4 {}
C {sg13g2_pr/rsil.sym} 2100 -880 0 0 {name=R4
w=0.5e-6
l=1340e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
T {18.1 kohm sets 50 uA at typical, rsil so that the tail current follows 1/rsil and the drop across the loads stays near 0.23 V} 2120 -940 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 -910 0 0 {name=p58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -850 0 0 {name=p59 sig_type=std_logic lab=track}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -680 0 0 {name=M9
l=0.5u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
T {four tail units as the diode, 1:20 to each tail} 2120 -760 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 -710 0 1 {name=p60 sig_type=std_logic lab=track}
C {lab_pin.sym} 2060 -680 0 0 {name=p61 sig_type=std_logic lab=track}
C {lab_pin.sym} 2100 -680 0 1 {name=p62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 -650 0 1 {name=p63 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 -680 0 0 {name=C6
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
T {0.6 pF holds track against kick from the tail drains} 2420 -740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 -710 0 0 {name=p64 sig_type=std_logic lab=track}
C {lab_pin.sym} 2400 -650 0 0 {name=p65 sig_type=std_logic lab=vss}

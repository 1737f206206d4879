v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {termination legs} 80 -760 0 0 0.4 0.4 {}
T {tap divider} 480 -760 0 0 0.4 0.4 {}
T {precharge path} 880 -760 0 0 0.4 0.4 {}
T {50 ohm incl. 8.75 ohm heads, 8 u wide for 5 mA peaks} 290 -500 0 0 0.2 0.2 {}
T {same as R1} 430 -500 0 0 0.2 0.2 {}
T {2.4 pF holds the tap against common-mode kick} 290 -320 0 0 0.2 0.2 {}
T {4.7 k unit, three units give about 0.1 mW} 670 -680 0 0 0.2 0.2 {}
T {always on, 2 fingers against 1 in M2 keep the 2:1 leg ratio} 650 -550 0 0 0.2 0.2 {}
T {always on, matches M1 per finger} 650 -420 0 0 0.2 0.2 {}
T {second and third units, tap at 2/3 vdd} 670 -320 0 0 0.2 0.2 {}
T {m=50 copy of the divider, 64 ohm Thevenin, settles with the 200 nF coupling in 23 us} 1070 -680 0 0 0.2 0.2 {}
T {m=50 copy of M1, so the precharge target is the divider's own voltage} 1050 -550 0 0 0.2 0.2 {}
T {m=50 copy of M2} 1050 -420 0 0 0.2 0.2 {}
T {2 u / 1 u drive 1.2 mm of switch gate in a few ns, pre is static} 1410 -480 0 0 0.2 0.2 {}
C {iopin.sym} 60 -700 0 0 {name=p1 lab=padp}
C {iopin.sym} 60 -670 0 0 {name=p2 lab=padn}
C {iopin.sym} 60 -640 0 0 {name=p3 lab=vcm}
C {ipin.sym} 60 -610 0 0 {name=p4 lab=pre}
C {iopin.sym} 60 -580 0 0 {name=p5 lab=vdd}
C {iopin.sym} 60 -550 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 180 -480 0 0 {name=R1
w=8e-6
l=1.27e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 180 -510 0 0 {name=p7 sig_type=std_logic lab=padp}
C {lab_pin.sym} 180 -450 0 0 {name=p8 sig_type=std_logic lab=vcm}
C {sg13g2_pr/rppd.sym} 320 -480 0 0 {name=R2
w=8e-6
l=1.27e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 320 -510 0 0 {name=p9 sig_type=std_logic lab=padn}
C {lab_pin.sym} 320 -450 0 0 {name=p10 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 180 -300 0 0 {name=C1
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 180 -330 0 0 {name=p11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 180 -270 0 0 {name=p12 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 560 -660 0 0 {name=R3
w=1e-6
l=18e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 -690 0 0 {name=p13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -630 0 0 {name=p14 sig_type=std_logic lab=top}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -530 0 0 {name=M1
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 560 -560 0 0 {name=p15 sig_type=std_logic lab=top}
C {lab_pin.sym} 520 -530 0 0 {name=p16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -530 0 1 {name=p17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -500 0 0 {name=p18 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -400 0 0 {name=M2
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 560 -430 0 0 {name=p19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 -400 0 0 {name=p20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -400 0 1 {name=p21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -370 0 0 {name=p22 sig_type=std_logic lab=bottom}
C {sg13g2_pr/rppd.sym} 560 -300 0 0 {name=R4
w=1e-6
l=18e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 -330 0 0 {name=p23 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 560 -270 0 0 {name=p24 sig_type=std_logic lab=bottom_mid}
C {sg13g2_pr/rppd.sym} 560 -180 0 0 {name=R5
w=1e-6
l=18e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 -210 0 0 {name=p25 sig_type=std_logic lab=bottom_mid}
C {lab_pin.sym} 560 -150 0 0 {name=p26 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 960 -660 0 0 {name=R6
w=1e-6
l=18e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=50
}
C {lab_pin.sym} 960 -690 0 0 {name=p27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -630 0 0 {name=p28 sig_type=std_logic lab=fast_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -530 0 0 {name=M3
l=0.13u
w=16u
ng=2
m=50
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 960 -560 0 0 {name=p29 sig_type=std_logic lab=fast_top}
C {lab_pin.sym} 920 -530 0 0 {name=p30 sig_type=std_logic lab=preb}
C {lab_pin.sym} 960 -530 0 1 {name=p31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -500 0 0 {name=p32 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -400 0 0 {name=M4
l=0.13u
w=8u
ng=1
m=50
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 960 -430 0 0 {name=p33 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 -400 0 0 {name=p34 sig_type=std_logic lab=preb}
C {lab_pin.sym} 960 -400 0 1 {name=p35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -370 0 0 {name=p36 sig_type=std_logic lab=fast_bottom}
C {sg13g2_pr/rppd.sym} 960 -300 0 0 {name=R7
w=1e-6
l=18e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=50
}
C {lab_pin.sym} 960 -330 0 0 {name=p37 sig_type=std_logic lab=fast_bottom}
C {lab_pin.sym} 960 -270 0 0 {name=p38 sig_type=std_logic lab=fast_mid}
C {sg13g2_pr/rppd.sym} 960 -180 0 0 {name=R8
w=1e-6
l=18e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=50
}
C {lab_pin.sym} 960 -210 0 0 {name=p39 sig_type=std_logic lab=fast_mid}
C {lab_pin.sym} 960 -150 0 0 {name=p40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -460 0 0 {name=M5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -490 0 0 {name=p41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -460 0 0 {name=p42 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1320 -460 0 1 {name=p43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -430 0 1 {name=p44 sig_type=std_logic lab=preb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -360 0 0 {name=M6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -390 0 1 {name=p45 sig_type=std_logic lab=preb}
C {lab_pin.sym} 1280 -360 0 0 {name=p46 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1320 -360 0 1 {name=p47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -330 0 1 {name=p48 sig_type=std_logic lab=vss}

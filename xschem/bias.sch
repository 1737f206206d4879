v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle reference} 80 -620 0 0 0.4 0.4 {}
T {dac copier} 440 -620 0 0 0.4 0.4 {}
T {dac reference} 800 -620 0 0 0.4 0.4 {}
T {same four units as level shift, keeps ibias off nbias_ctle and biases the cascode} 270 -400 0 0 0.15 0.15 {}
T {four ctle reference units at 25 uA each, all of ibias} 270 -280 0 0 0.15 0.15 {}
T {8 u / 2 u at 5 uA per unit, low vsg leaves cascode headroom at 1.14 V} 570 -520 0 0 0.15 0.15 {}
T {one unit cascode, holds the M5 drain at nbias_ctle} 570 -400 0 0 0.15 0.15 {}
T {one reference unit, 25 uA} 570 -280 0 0 0.15 0.15 {}
T {one pmos unit, 5 uA} 930 -520 0 0 0.15 0.15 {}
T {dac reference geometry, fixed} 930 -340 0 0 0.15 0.15 {}
T {0.6 pF} 1090 -340 0 0 0.15 0.15 {}
T {0.6 pF, absorbs kick from dac drains} 1190 -340 0 0 0.15 0.15 {}
C {ipin.sym} 60 -580 0 0 {name=p1 lab=ibias}
C {opin.sym} 60 -550 0 0 {name=p2 lab=nbias_ctle}
C {opin.sym} 60 -520 0 0 {name=p3 lab=nbias_dac}
C {iopin.sym} 60 -490 0 0 {name=p4 lab=vdd}
C {iopin.sym} 60 -460 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -360 0 0 {name=M1
l=0.5u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 -390 0 1 {name=p6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 160 -360 0 0 {name=p7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 200 -360 0 1 {name=p8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -330 0 1 {name=p9 sig_type=std_logic lab=nbias_ctle}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -240 0 0 {name=M2
l=0.5u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 -270 0 1 {name=p10 sig_type=std_logic lab=nbias_ctle}
C {lab_pin.sym} 160 -240 0 0 {name=p11 sig_type=std_logic lab=nbias_ctle}
C {lab_pin.sym} 200 -240 0 1 {name=p12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -210 0 1 {name=p13 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -480 0 0 {name=M3
l=2u
w=8u
ng=1
m=5
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -510 0 1 {name=p14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -480 0 0 {name=p15 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 500 -480 0 1 {name=p16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -450 0 1 {name=p17 sig_type=std_logic lab=pgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -360 0 0 {name=M4
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -390 0 1 {name=p18 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 460 -360 0 0 {name=p19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 500 -360 0 1 {name=p20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -330 0 1 {name=p21 sig_type=std_logic lab=cascode}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -240 0 0 {name=M5
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -270 0 1 {name=p22 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 460 -240 0 0 {name=p23 sig_type=std_logic lab=nbias_ctle}
C {lab_pin.sym} 500 -240 0 1 {name=p24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -210 0 1 {name=p25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -480 0 0 {name=M6
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -510 0 1 {name=p26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -480 0 0 {name=p27 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 860 -480 0 1 {name=p28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -450 0 1 {name=p29 sig_type=std_logic lab=nbias_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -300 0 0 {name=M7
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -330 0 1 {name=p30 sig_type=std_logic lab=nbias_dac}
C {lab_pin.sym} 820 -300 0 0 {name=p31 sig_type=std_logic lab=nbias_dac}
C {lab_pin.sym} 860 -300 0 1 {name=p32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -270 0 1 {name=p33 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -300 0 0 {name=C1
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 -330 0 0 {name=p34 sig_type=std_logic lab=nbias_ctle}
C {lab_pin.sym} 1000 -270 0 0 {name=p35 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 -300 0 0 {name=C2
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1100 -330 0 0 {name=p36 sig_type=std_logic lab=nbias_dac}
C {lab_pin.sym} 1100 -270 0 0 {name=p37 sig_type=std_logic lab=vss}

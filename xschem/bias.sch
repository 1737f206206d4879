v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input and copier} 80 -780 0 0 0.4 0.4 {}
T {pmos mirror} 560 -780 0 0 0.4 0.4 {}
T {references} 1040 -780 0 0 0.4 0.4 {}
T {cascode bias and start-up} 1520 -780 0 0 0.4 0.4 {}
T {20 units at 5 uA, low density keeps the input below 0.4 V} 270 -280 0 0 0.15 0.15 {}
T {wide for a low vdsat under pgate at 1.14 V} 270 -520 0 0 0.15 0.15 {}
T {one input unit, 5 uA} 270 -400 0 0 0.15 0.15 {}
T {5 uA a unit, long so that copies hold at any drain voltage} 750 -640 0 0 0.15 0.15 {}
T {25 uA into the ctle reference} 750 -520 0 0 0.15 0.15 {}
T {5 uA into the dac reference} 750 -400 0 0 0.15 0.15 {}
T {5 uA into the cascode bias} 750 -280 0 0 0.15 0.15 {}
T {one ctle tail unit at 25 uA} 1230 -640 0 0 0.15 0.15 {}
T {dac reference geometry, fixed} 1230 -520 0 0 0.15 0.15 {}
T {0.6 pF} 1250 -340 0 0 0.15 0.15 {}
T {0.6 pF, absorbs kick from dac drains} 1250 -220 0 0 0.15 0.15 {}
T {same as M3} 1710 -640 0 0 0.15 0.15 {}
T {one input unit, so M3 holds the copier drain at the input voltage} 1710 -520 0 0 0.15 0.15 {}
T {start-up, small and off in operation} 1710 -340 0 0 0.15 0.15 {}
T {the mirror loop can rest with pgate at vdd and vcas at vss, so M12 pulls pgate down until vcas rises above ibias} 1520 -220 0 0 0.15 0.15 {}
C {ipin.sym} 60 -740 0 0 {name=p1 lab=ibias}
C {opin.sym} 60 -710 0 0 {name=p2 lab=nbias_ctle}
C {opin.sym} 60 -680 0 0 {name=p3 lab=nbias_dac}
C {iopin.sym} 60 -650 0 0 {name=p4 lab=vdd}
C {iopin.sym} 60 -620 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -240 0 0 {name=M1
l=1u
w=4u
ng=1
m=20
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 -270 0 1 {name=p6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 160 -240 0 0 {name=p7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 200 -240 0 1 {name=p8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -210 0 1 {name=p9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -480 0 0 {name=M3
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 -510 0 1 {name=p10 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 160 -480 0 0 {name=p11 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 200 -480 0 1 {name=p12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -450 0 1 {name=p13 sig_type=std_logic lab=copy}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -360 0 0 {name=M2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 -390 0 1 {name=p14 sig_type=std_logic lab=copy}
C {lab_pin.sym} 160 -360 0 0 {name=p15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 200 -360 0 1 {name=p16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -330 0 1 {name=p17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -600 0 0 {name=M4
l=4u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 -630 0 1 {name=p18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -600 0 0 {name=p19 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 680 -600 0 1 {name=p20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -570 0 1 {name=p21 sig_type=std_logic lab=pgate}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -480 0 0 {name=M5
l=4u
w=16u
ng=1
m=5
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 -510 0 1 {name=p22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -480 0 0 {name=p23 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 680 -480 0 1 {name=p24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -450 0 1 {name=p25 sig_type=std_logic lab=nbias_ctle}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -360 0 0 {name=M6
l=4u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 -390 0 1 {name=p26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -360 0 0 {name=p27 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 680 -360 0 1 {name=p28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -330 0 1 {name=p29 sig_type=std_logic lab=nbias_dac}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -240 0 0 {name=M7
l=4u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 -270 0 1 {name=p30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -240 0 0 {name=p31 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 680 -240 0 1 {name=p32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -210 0 1 {name=p33 sig_type=std_logic lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -600 0 0 {name=M8
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -630 0 1 {name=p34 sig_type=std_logic lab=nbias_ctle}
C {lab_pin.sym} 1120 -600 0 0 {name=p35 sig_type=std_logic lab=nbias_ctle}
C {lab_pin.sym} 1160 -600 0 1 {name=p36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -570 0 1 {name=p37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -480 0 0 {name=M9
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -510 0 1 {name=p38 sig_type=std_logic lab=nbias_dac}
C {lab_pin.sym} 1120 -480 0 0 {name=p39 sig_type=std_logic lab=nbias_dac}
C {lab_pin.sym} 1160 -480 0 1 {name=p40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -450 0 1 {name=p41 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1160 -330 0 0 {name=C1
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1160 -360 0 0 {name=p42 sig_type=std_logic lab=nbias_ctle}
C {lab_pin.sym} 1160 -300 0 0 {name=p43 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1160 -210 0 0 {name=C2
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1160 -240 0 0 {name=p44 sig_type=std_logic lab=nbias_dac}
C {lab_pin.sym} 1160 -180 0 0 {name=p45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -600 0 0 {name=M10
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -630 0 1 {name=p46 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1600 -600 0 0 {name=p47 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1640 -600 0 1 {name=p48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 -570 0 1 {name=p49 sig_type=std_logic lab=replica}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -480 0 0 {name=M11
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -510 0 1 {name=p50 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1600 -480 0 0 {name=p51 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1640 -480 0 1 {name=p52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 -450 0 1 {name=p53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -300 0 0 {name=M12
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -330 0 1 {name=p54 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1600 -300 0 0 {name=p55 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1640 -300 0 1 {name=p56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 -270 0 1 {name=p57 sig_type=std_logic lab=vcas}

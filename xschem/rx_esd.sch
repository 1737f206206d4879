v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pad clamps} 100 -400 0 0 0.4 0.4 {}
T {2 kV variant, the smaller of the two, about 26 fF at 0.8 V} 260 -300 0 0 0.2 0.2 {}
T {2 kV variant, about 26 fF at 0.8 V} 260 -120 0 0 0.2 0.2 {}
C {iopin.sym} 60 -340 0 0 {name=p1 lab=pad}
C {iopin.sym} 60 -310 0 0 {name=p2 lab=vdd}
C {iopin.sym} 60 -280 0 0 {name=p3 lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 200 -260 0 0 {name=D1
model=diodevdd_2kv
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -290 0 0 {name=p4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -230 0 0 {name=p5 sig_type=std_logic lab=pad}
C {lab_pin.sym} 170 -260 0 0 {name=p6 sig_type=std_logic lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 200 -120 0 0 {name=D2
model=diodevss_2kv
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -150 0 0 {name=p7 sig_type=std_logic lab=pad}
C {lab_pin.sym} 200 -90 0 0 {name=p8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 -120 0 0 {name=p9 sig_type=std_logic lab=vdd}

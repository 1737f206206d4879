v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=clk}
C {opin.sym} -300 -100 0 0 {name=p3 lab=q}
C {iopin.sym} -400 0 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p5 lab=vss}
T {static master-slave, master transparent while clk is low, q taken from the slave's forward inverter} -400 -420 0 0 0.25 0.25 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {local clkb, 2x the nmos for even edges} -40 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {drives four small gates} -40 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 320 -230 0 1 {name=l10 lab=d}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=a}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=vdd}
T {input gate, passes the high level} 260 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l13 lab=clkb}
C {lab_pin.sym} 320 170 0 1 {name=l14 lab=a}
C {lab_pin.sym} 320 230 0 1 {name=l15 lab=d}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=vss}
T {small, keeps the load on d low} 260 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l17 lab=a}
C {lab_pin.sym} 620 -230 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 620 -170 0 1 {name=l19 lab=b}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=vdd}
T {master inverter, 2x nmos} 560 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l21 lab=a}
C {lab_pin.sym} 620 170 0 1 {name=l22 lab=b}
C {lab_pin.sym} 620 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l24 lab=vss}
T {drives the slave gate and node c} 560 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l25 lab=b}
C {lab_pin.sym} 920 -230 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 920 -170 0 1 {name=l27 lab=hold_p1}
C {lab_pin.sym} 920 -200 0 1 {name=l28 lab=vdd}
T {keeper, minimum, only holds a} 860 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l29 lab=b}
C {lab_pin.sym} 920 170 0 1 {name=l30 lab=hold_n1}
C {lab_pin.sym} 920 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l32 lab=vss}
T {keeper, minimum, only holds a} 860 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l33 lab=clkb}
C {lab_pin.sym} 1220 -230 0 1 {name=l34 lab=hold_p1}
C {lab_pin.sym} 1220 -170 0 1 {name=l35 lab=a}
C {lab_pin.sym} 1220 -200 0 1 {name=l36 lab=vdd}
T {keeper enable, minimum to load clkb little} 1160 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 1220 170 0 1 {name=l38 lab=a}
C {lab_pin.sym} 1220 230 0 1 {name=l39 lab=hold_n1}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=vss}
T {keeper enable, minimum to load clk little} 1160 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -200 0 0 {name=l41 lab=clkb}
C {lab_pin.sym} 1520 -230 0 1 {name=l42 lab=b}
C {lab_pin.sym} 1520 -170 0 1 {name=l43 lab=c}
C {lab_pin.sym} 1520 -200 0 1 {name=l44 lab=vdd}
T {slave gate, same as the input gate} 1460 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l45 lab=clk}
C {lab_pin.sym} 1520 170 0 1 {name=l46 lab=c}
C {lab_pin.sym} 1520 230 0 1 {name=l47 lab=b}
C {lab_pin.sym} 1520 200 0 1 {name=l48 lab=vss}
T {slave gate, same as the input gate} 1460 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l49 lab=c}
C {lab_pin.sym} 1820 -230 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1820 -170 0 1 {name=l51 lab=q}
C {lab_pin.sym} 1820 -200 0 1 {name=l52 lab=vdd}
T {output, 2x nmos for even edges} 1760 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l53 lab=c}
C {lab_pin.sym} 1820 170 0 1 {name=l54 lab=q}
C {lab_pin.sym} 1820 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=l56 lab=vss}
T {output, drives a flop input, 3 fF and wire} 1760 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -200 0 0 {name=l57 lab=q}
C {lab_pin.sym} 2120 -230 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 2120 -170 0 1 {name=l59 lab=hold_p2}
C {lab_pin.sym} 2120 -200 0 1 {name=l60 lab=vdd}
T {keeper, minimum, only holds c} 2060 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 200 0 0 {name=l61 lab=q}
C {lab_pin.sym} 2120 170 0 1 {name=l62 lab=hold_n2}
C {lab_pin.sym} 2120 230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2120 200 0 1 {name=l64 lab=vss}
T {keeper, minimum, only holds c} 2060 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -200 0 0 {name=l65 lab=clk}
C {lab_pin.sym} 2420 -230 0 1 {name=l66 lab=hold_p2}
C {lab_pin.sym} 2420 -170 0 1 {name=l67 lab=c}
C {lab_pin.sym} 2420 -200 0 1 {name=l68 lab=vdd}
T {keeper enable, minimum to load clk little} 2360 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 200 0 0 {name=l69 lab=clkb}
C {lab_pin.sym} 2420 170 0 1 {name=l70 lab=c}
C {lab_pin.sym} 2420 230 0 1 {name=l71 lab=hold_n2}
C {lab_pin.sym} 2420 200 0 1 {name=l72 lab=vss}
T {keeper enable, minimum to load clkb little} 2360 260 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=rst}
C {opin.sym} -300 -100 0 0 {name=p3 lab=wclk}
C {iopin.sym} -400 0 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p5 lab=vss}
T {johnson counter, wclk = count1 (low while rst_sync is high), first rising wclk on the third clk rising edge that sees rst low} -400 -420 0 0 0.25 0.25 {}

C {xschem/dff.sym} 0 0 0 0 {name=xsync}
C {lab_pin.sym} -60 -20 0 0 {name=l1 lab=rst}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 60 -20 0 1 {name=l3 lab=rst_sync}
C {lab_pin.sym} 0 -60 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 0 60 0 0 {name=l5 lab=vss}
T {retimes rst so the start is counted from one clk edge} -60 80 0 0 0.2 0.2 {}

C {xschem/dff.sym} 300 0 0 0 {name=xcount0}
C {lab_pin.sym} 240 -20 0 0 {name=l6 lab=next0}
C {lab_pin.sym} 240 20 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 360 -20 0 1 {name=l8 lab=count0}
C {lab_pin.sym} 300 -60 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 300 60 0 0 {name=l10 lab=vss}

C {xschem/dff.sym} 600 0 0 0 {name=xcount1}
C {lab_pin.sym} 540 -20 0 0 {name=l11 lab=count0}
C {lab_pin.sym} 540 20 0 0 {name=l12 lab=clk}
C {lab_pin.sym} 660 -20 0 1 {name=l13 lab=count1}
C {lab_pin.sym} 600 -60 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 600 60 0 0 {name=l15 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l16 lab=rst_sync}
C {lab_pin.sym} 320 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 320 -270 0 1 {name=l18 lab=nor_mid}
C {lab_pin.sym} 320 -300 0 1 {name=l19 lab=vdd}
T {nor pull-up, two in series, 2x the inverter pmos} 260 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l20 lab=count1}
C {lab_pin.sym} 620 -330 0 1 {name=l21 lab=nor_mid}
C {lab_pin.sym} 620 -270 0 1 {name=l22 lab=next0}
C {lab_pin.sym} 620 -300 0 1 {name=l23 lab=vdd}
T {nor pull-up, two in series, 2x the inverter pmos} 560 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l24 lab=count1}
C {lab_pin.sym} 920 -330 0 1 {name=l25 lab=next0}
C {lab_pin.sym} 920 -270 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 920 -300 0 1 {name=l27 lab=vss}
T {nor pull-down, one flop input, minimum} 860 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l28 lab=rst_sync}
C {lab_pin.sym} 1220 -330 0 1 {name=l29 lab=next0}
C {lab_pin.sym} 1220 -270 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1220 -300 0 1 {name=l31 lab=vss}
T {nor pull-down, one flop input, minimum} 1160 -400 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l32 lab=count1}
C {lab_pin.sym} 920 70 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 920 130 0 1 {name=l34 lab=wclk_b}
C {lab_pin.sym} 920 100 0 1 {name=l35 lab=vdd}
T {first buffer stage, taper 4} 860 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l36 lab=count1}
C {lab_pin.sym} 920 270 0 1 {name=l37 lab=wclk_b}
C {lab_pin.sym} 920 330 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l39 lab=vss}
T {first buffer stage, taper 4} 860 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=M8 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l40 lab=wclk_b}
C {lab_pin.sym} 1220 70 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1220 130 0 1 {name=l42 lab=wclk}
C {lab_pin.sym} 1220 100 0 1 {name=l43 lab=vdd}
T {wclk driver, 2x nmos} 1160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l44 lab=wclk_b}
C {lab_pin.sym} 1220 270 0 1 {name=l45 lab=wclk}
C {lab_pin.sym} 1220 330 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l47 lab=vss}
T {eight word flops, wire and the logic clock pin, about 50 fF} 1160 360 0 0 0.2 0.2 {}

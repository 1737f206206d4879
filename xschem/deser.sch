v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -100 0 0 {name=p1 lab=d_even}
C {ipin.sym} -500 -60 0 0 {name=p2 lab=d_odd}
C {ipin.sym} -500 -20 0 0 {name=p3 lab=clk_i}
C {ipin.sym} -500 20 0 0 {name=p4 lab=clk_ib}
C {ipin.sym} -500 60 0 0 {name=p5 lab=wclk}
C {opin.sym} -300 -100 0 0 {name=p6 lab=word0}
C {opin.sym} -300 -60 0 0 {name=p7 lab=word1}
C {opin.sym} -300 -20 0 0 {name=p8 lab=word2}
C {opin.sym} -300 20 0 0 {name=p9 lab=word3}
C {opin.sym} -300 60 0 0 {name=p10 lab=word4}
C {opin.sym} -300 100 0 0 {name=p11 lab=word5}
C {opin.sym} -300 140 0 0 {name=p12 lab=word6}
C {opin.sym} -300 180 0 0 {name=p13 lab=word7}
C {iopin.sym} -500 260 0 0 {name=p14 lab=vdd}
C {iopin.sym} -500 300 0 0 {name=p15 lab=vss}
T {both shift registers run on clk_ib and the word register on wclk, which follows clk_i, so the word is always loaded half a clock away from a shift} -500 -420 0 0 0.25 0.25 {}
T {word0 is the oldest bit (even4), word7 the newest (odd1)} -500 -380 0 0 0.25 0.25 {}

C {xschem/dff.sym} 0 0 0 0 {name=xeven0}
C {lab_pin.sym} -60 -20 0 0 {name=l1 lab=d_even}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=clk_i}
C {lab_pin.sym} 60 -20 0 1 {name=l3 lab=even0}
C {lab_pin.sym} 0 -60 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 0 60 0 0 {name=l5 lab=vss}
T {captures d_even one clk_i period after its sample, then hands it to clk_ib} -60 80 0 0 0.2 0.2 {}

C {xschem/dff.sym} 300 0 0 0 {name=xeven1}
C {lab_pin.sym} 240 -20 0 0 {name=l6 lab=even0}
C {lab_pin.sym} 240 20 0 0 {name=l7 lab=clk_ib}
C {lab_pin.sym} 360 -20 0 1 {name=l8 lab=even1}
C {lab_pin.sym} 300 -60 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 300 60 0 0 {name=l10 lab=vss}

C {xschem/dff.sym} 600 0 0 0 {name=xeven2}
C {lab_pin.sym} 540 -20 0 0 {name=l11 lab=even1}
C {lab_pin.sym} 540 20 0 0 {name=l12 lab=clk_ib}
C {lab_pin.sym} 660 -20 0 1 {name=l13 lab=even2}
C {lab_pin.sym} 600 -60 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 600 60 0 0 {name=l15 lab=vss}

C {xschem/dff.sym} 900 0 0 0 {name=xeven3}
C {lab_pin.sym} 840 -20 0 0 {name=l16 lab=even2}
C {lab_pin.sym} 840 20 0 0 {name=l17 lab=clk_ib}
C {lab_pin.sym} 960 -20 0 1 {name=l18 lab=even3}
C {lab_pin.sym} 900 -60 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 900 60 0 0 {name=l20 lab=vss}

C {xschem/dff.sym} 1200 0 0 0 {name=xeven4}
C {lab_pin.sym} 1140 -20 0 0 {name=l21 lab=even3}
C {lab_pin.sym} 1140 20 0 0 {name=l22 lab=clk_ib}
C {lab_pin.sym} 1260 -20 0 1 {name=l23 lab=even4}
C {lab_pin.sym} 1200 -60 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1200 60 0 0 {name=l25 lab=vss}

C {xschem/dff.sym} 300 300 0 0 {name=xodd1}
C {lab_pin.sym} 240 280 0 0 {name=l26 lab=d_odd}
C {lab_pin.sym} 240 320 0 0 {name=l27 lab=clk_ib}
C {lab_pin.sym} 360 280 0 1 {name=l28 lab=odd1}
C {lab_pin.sym} 300 240 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 300 360 0 0 {name=l30 lab=vss}
T {captures d_odd one clk_ib period after its sample} 240 380 0 0 0.2 0.2 {}

C {xschem/dff.sym} 600 300 0 0 {name=xodd2}
C {lab_pin.sym} 540 280 0 0 {name=l31 lab=odd1}
C {lab_pin.sym} 540 320 0 0 {name=l32 lab=clk_ib}
C {lab_pin.sym} 660 280 0 1 {name=l33 lab=odd2}
C {lab_pin.sym} 600 240 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 600 360 0 0 {name=l35 lab=vss}

C {xschem/dff.sym} 900 300 0 0 {name=xodd3}
C {lab_pin.sym} 840 280 0 0 {name=l36 lab=odd2}
C {lab_pin.sym} 840 320 0 0 {name=l37 lab=clk_ib}
C {lab_pin.sym} 960 280 0 1 {name=l38 lab=odd3}
C {lab_pin.sym} 900 240 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 900 360 0 0 {name=l40 lab=vss}

C {xschem/dff.sym} 1200 300 0 0 {name=xodd4}
C {lab_pin.sym} 1140 280 0 0 {name=l41 lab=odd3}
C {lab_pin.sym} 1140 320 0 0 {name=l42 lab=clk_ib}
C {lab_pin.sym} 1260 280 0 1 {name=l43 lab=odd4}
C {lab_pin.sym} 1200 240 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1200 360 0 0 {name=l45 lab=vss}

C {xschem/dff.sym} 0 700 0 0 {name=xword0}
C {lab_pin.sym} -60 680 0 0 {name=l46 lab=even4}
C {lab_pin.sym} -60 720 0 0 {name=l47 lab=wclk}
C {lab_pin.sym} 60 680 0 1 {name=l48 lab=word0}
C {lab_pin.sym} 0 640 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 0 760 0 0 {name=l50 lab=vss}

C {xschem/dff.sym} 300 700 0 0 {name=xword1}
C {lab_pin.sym} 240 680 0 0 {name=l51 lab=odd4}
C {lab_pin.sym} 240 720 0 0 {name=l52 lab=wclk}
C {lab_pin.sym} 360 680 0 1 {name=l53 lab=word1}
C {lab_pin.sym} 300 640 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 300 760 0 0 {name=l55 lab=vss}

C {xschem/dff.sym} 600 700 0 0 {name=xword2}
C {lab_pin.sym} 540 680 0 0 {name=l56 lab=even3}
C {lab_pin.sym} 540 720 0 0 {name=l57 lab=wclk}
C {lab_pin.sym} 660 680 0 1 {name=l58 lab=word2}
C {lab_pin.sym} 600 640 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 600 760 0 0 {name=l60 lab=vss}

C {xschem/dff.sym} 900 700 0 0 {name=xword3}
C {lab_pin.sym} 840 680 0 0 {name=l61 lab=odd3}
C {lab_pin.sym} 840 720 0 0 {name=l62 lab=wclk}
C {lab_pin.sym} 960 680 0 1 {name=l63 lab=word3}
C {lab_pin.sym} 900 640 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 900 760 0 0 {name=l65 lab=vss}

C {xschem/dff.sym} 1200 700 0 0 {name=xword4}
C {lab_pin.sym} 1140 680 0 0 {name=l66 lab=even2}
C {lab_pin.sym} 1140 720 0 0 {name=l67 lab=wclk}
C {lab_pin.sym} 1260 680 0 1 {name=l68 lab=word4}
C {lab_pin.sym} 1200 640 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1200 760 0 0 {name=l70 lab=vss}

C {xschem/dff.sym} 1500 700 0 0 {name=xword5}
C {lab_pin.sym} 1440 680 0 0 {name=l71 lab=odd2}
C {lab_pin.sym} 1440 720 0 0 {name=l72 lab=wclk}
C {lab_pin.sym} 1560 680 0 1 {name=l73 lab=word5}
C {lab_pin.sym} 1500 640 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1500 760 0 0 {name=l75 lab=vss}

C {xschem/dff.sym} 1800 700 0 0 {name=xword6}
C {lab_pin.sym} 1740 680 0 0 {name=l76 lab=even1}
C {lab_pin.sym} 1740 720 0 0 {name=l77 lab=wclk}
C {lab_pin.sym} 1860 680 0 1 {name=l78 lab=word6}
C {lab_pin.sym} 1800 640 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1800 760 0 0 {name=l80 lab=vss}

C {xschem/dff.sym} 2100 700 0 0 {name=xword7}
C {lab_pin.sym} 2040 680 0 0 {name=l81 lab=odd1}
C {lab_pin.sym} 2040 720 0 0 {name=l82 lab=wclk}
C {lab_pin.sym} 2160 680 0 1 {name=l83 lab=word7}
C {lab_pin.sym} 2100 640 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 2100 760 0 0 {name=l85 lab=vss}
T {word flops are the standard dff, its output stage drives the wire to the logic} -60 800 0 0 0.2 0.2 {}

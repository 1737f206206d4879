proc thdac_box {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# contact cut with its metal1 landing, cut centred on (x, y)
proc thdac_cont {type x y} {
    thdac_box metal1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    thdac_box $type [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# contact column of a wide device
proc thdac_cstrip {type x y1 y2} {
    thdac_box metal1 [expr {$x - 0.08}] [expr {$y1 - 0.05}] [expr {$x + 0.08}] [expr {$y2 + 0.05}]
    thdac_box $type [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
}

proc thdac_m1 {x y1 y2} {
    thdac_box metal1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
}

proc thdac_m3 {x y1 y2} {
    thdac_box metal3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# via1 with landings; metal1 pad v is the minimum, t and h are tall and wide enough to stand alone
proc thdac_via1 {x y {pad v}} {
    if {$pad eq "h"} {
        thdac_box metal1 [expr {$x - 0.225}] [expr {$y - 0.145}] [expr {$x + 0.225}] [expr {$y + 0.145}]
    } elseif {$pad eq "t"} {
        thdac_box metal1 [expr {$x - 0.105}] [expr {$y - 0.225}] [expr {$x + 0.105}] [expr {$y + 0.225}]
    } else {
        thdac_box metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    }
    thdac_box metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    thdac_box via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc thdac_via2 {x y} {
    thdac_box metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    thdac_box metal3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    thdac_box via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# metal1 to metal3 stack, metal2 landing sized for its minimum area
proc thdac_via12 {x y {pad v}} {
    thdac_via1 $x $y $pad
    thdac_box metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    thdac_via2 $x $y
}

# gate contact: poly pad, cut and metal1
proc thdac_pcont {x y {pad t}} {
    thdac_box poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    if {$pad eq "h"} {
        thdac_box metal1 [expr {$x - 0.225}] [expr {$y - 0.145}] [expr {$x + 0.225}] [expr {$y + 0.145}]
    } else {
        thdac_box metal1 [expr {$x - 0.105}] [expr {$y - 0.225}] [expr {$x + 0.105}] [expr {$y + 0.225}]
    }
    thdac_box polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc thdac_gate {x y1 y2 {l 0.13}} {
    thdac_box poly [expr {$x - $l / 2.0}] $y1 [expr {$x + $l / 2.0}] $y2
}

proc thdac_port {name index x1 y1 x2 y2} {
    thdac_box metal3 $x1 $y1 $x2 $y2
    label $name c metal3
    port make $index
}

# code latch: transmission gate in, two inverters, transmission gate feedback
proc thdac_latch {x y} {
    foreach j {0 1 2 3 4} {
        set xc [expr {$x + 0.8 * $j}]
        thdac_cont ndiffc $xc [expr {$y + 1.5}]
        thdac_cont pdiffc $xc [expr {$y + 3.4}]
    }
    thdac_box ndiff [expr {$x - 0.15}] [expr {$y + 1.35}] [expr {$x + 3.35}] [expr {$y + 1.65}]
    thdac_box pdiff [expr {$x - 0.15}] [expr {$y + 3.25}] [expr {$x + 3.35}] [expr {$y + 3.55}]
    foreach j {0 1 2 4} {
        thdac_m1 [expr {$x + 0.8 * $j}] [expr {$y + 1.45}] [expr {$y + 3.45}]
    }
    thdac_m1 [expr {$x + 2.4}] 15.6 [expr {$y + 1.55}]
    thdac_m1 [expr {$x + 2.4}] [expr {$y + 3.35}] [expr {$y + 5.05}]

    # clocked gates
    thdac_gate [expr {$x + 0.4}] $y [expr {$y + 1.83}]
    thdac_pcont [expr {$x + 0.4}] [expr {$y + 0.15}]
    thdac_via1 [expr {$x + 0.4}] [expr {$y + 0.15}] t
    thdac_gate [expr {$x + 1.2}] [expr {$y + 0.65}] [expr {$y + 1.83}]
    thdac_pcont [expr {$x + 1.2}] [expr {$y + 0.8}]
    thdac_via1 [expr {$x + 1.2}] [expr {$y + 0.8}] t
    thdac_gate [expr {$x + 0.4}] [expr {$y + 3.07}] [expr {$y + 4.2}]
    thdac_pcont [expr {$x + 0.4}] [expr {$y + 4.05}] h
    thdac_via1 [expr {$x + 0.4}] [expr {$y + 4.05}] h
    thdac_gate [expr {$x + 1.2}] [expr {$y + 3.07}] [expr {$y + 4.8}]
    thdac_pcont [expr {$x + 1.2}] [expr {$y + 4.65}] h
    thdac_via1 [expr {$x + 1.2}] [expr {$y + 4.65}] h

    # inverter gates
    thdac_gate [expr {$x + 2.0}] [expr {$y + 1.17}] [expr {$y + 3.73}]
    thdac_gate [expr {$x + 2.8}] [expr {$y + 1.17}] [expr {$y + 3.73}]
    thdac_pcont [expr {$x + 2.0}] [expr {$y + 2.0}]
    thdac_box metal1 [expr {$x + 1.92}] [expr {$y + 1.87}] [expr {$x + 3.28}] [expr {$y + 2.13}]
    thdac_via12 [expr {$x + 2.4}] [expr {$y + 2.0}]
    thdac_pcont [expr {$x + 2.8}] [expr {$y + 2.7}]
    thdac_via1 [expr {$x + 2.8}] [expr {$y + 2.7}] t
    thdac_box metal2 [expr {$x + 0.7}] [expr {$y + 2.555}] [expr {$x + 2.9}] [expr {$y + 2.845}]
    thdac_via1 [expr {$x + 0.8}] [expr {$y + 2.7}]

    # latch input to its port
    thdac_via12 $x [expr {$y + 2.0}]
}

# per-bit enables: enp = nor(codeb_q, sign_q), enn = nor(codeb_q, signb_q)
proc thdac_nor {x} {
    thdac_box pdiff [expr {$x - 0.15}] 11.0 [expr {$x + 3.35}] 11.3
    foreach j {0 2 4} {
        thdac_cont pdiffc [expr {$x + 0.8 * $j}] 11.15
    }
    thdac_m1 [expr {$x + 1.6}] 10.25 11.2

    # narrow devices get wide diffusion only around their contacts
    thdac_box ndiff [expr {$x - 0.15}] 12.975 [expr {$x + 3.35}] 13.125
    foreach j {0 1 2 3 4} {
        set xc [expr {$x + 0.8 * $j}]
        thdac_box ndiff [expr {$xc - 0.15}] 12.9 [expr {$xc + 0.15}] 13.2
        thdac_cont ndiffc $xc 13.05
    }
    foreach j {0 2 4} {
        thdac_m1 [expr {$x + 0.8 * $j}] 13.0 15.0
    }

    # inputs
    thdac_gate [expr {$x + 0.4}] 10.82 14.0
    thdac_gate [expr {$x + 1.2}] 10.82 13.4
    thdac_gate [expr {$x + 2.0}] 10.82 13.4
    thdac_gate [expr {$x + 2.8}] 10.82 14.6
    thdac_pcont [expr {$x + 0.4}] 13.85
    thdac_via1 [expr {$x + 0.4}] 13.85 t
    thdac_pcont [expr {$x + 2.8}] 14.45
    thdac_via1 [expr {$x + 2.8}] 14.45 t
    thdac_box poly [expr {$x + 1.135}] 11.65 [expr {$x + 2.065}] 11.95
    thdac_pcont [expr {$x + 1.6}] 11.8
    thdac_via1 [expr {$x + 1.6}] 11.8 t
    thdac_box metal2 [expr {$x + 1.5}] 11.655 [expr {$x + 2.5}] 11.945
    thdac_via2 [expr {$x + 2.4}] 11.8

    # outputs, pmos drain to nmos drain
    thdac_m1 $x 11.07 12.6
    thdac_box metal1 [expr {$x - 0.08}] 12.3 [expr {$x + 0.88}] 12.6
    thdac_m1 [expr {$x + 0.8}] 12.3 13.13
    thdac_m1 [expr {$x + 3.2}] 11.07 12.6
    thdac_box metal1 [expr {$x + 2.32}] 12.3 [expr {$x + 3.28}] 12.6
    thdac_m1 [expr {$x + 2.4}] 12.3 13.13
    thdac_via12 $x 11.8
    thdac_via12 [expr {$x + 3.2}] 11.8
}

# bit slice: 2^bit unit sinks, their switches to sump and sumn, and the dump switches to vdd
proc thdac_slice {x y units flip ennBelow sumpY sumnY codeTop} {
    set switches [expr {2 * $units}]

    # unit sinks on nbias
    thdac_box ndiff [expr {$x - 0.15}] [expr {$y + 1.3}] [expr {$x + 1.6 * $units + 0.15}] [expr {$y + 3.3}]
    for {set j 0} {$j <= $units} {incr j} {
        set xc [expr {$x + 1.6 * $j}]
        thdac_cstrip ndiffc $xc [expr {$y + 1.37}] [expr {$y + 3.23}]
        if {$j % 2 == 0} {
            thdac_m1 $xc [expr {$y + 0.3}] [expr {$y + 3.28}]
            thdac_pcont $xc [expr {$y + 3.7}]
            thdac_via1 $xc [expr {$y + 3.7}] t
        } else {
            thdac_m1 $xc [expr {$y + 1.32}] [expr {$y + 4.35}]
            thdac_via1 $xc [expr {$y + 4.35}]
        }
    }
    for {set i 0} {$i < $units} {incr i} {
        thdac_gate [expr {$x + 0.8 + 1.6 * $i}] [expr {$y + 1.12}] [expr {$y + 3.85}] 1.0
    }
    thdac_box metal2 [expr {$x - 0.15}] [expr {$y + 4.2}] [expr {$x + 1.6 * $units + 0.15}] [expr {$y + 4.5}]

    # switches: sump, d, sumn, d, sump ... with enp and enn gates
    # odd bits start on sumn, so that both summing nodes carry 18 diffusions
    set nodes [expr {$flip ? [list $sumnY $sumpY] : [list $sumpY $sumnY]}]
    thdac_box ndiff [expr {$x - 0.15}] [expr {$y + 6.85}] [expr {$x + 0.8 * $switches + 0.15}] [expr {$y + 7.15}]
    for {set j 0} {$j <= $switches} {incr j} {
        set xc [expr {$x + 0.8 * $j}]
        thdac_cont ndiffc $xc [expr {$y + 7.0}]
        if {$j % 2 == 0} {
            set yt [expr {$y + [lindex $nodes [expr {($j % 4) / 2}]]}]
            thdac_m1 $xc $yt [expr {$y + 7.05}]
            thdac_via1 $xc $yt
        } else {
            thdac_m1 $xc [expr {$y + 4.35}] [expr {$y + 8.45}]
            thdac_via1 $xc [expr {$y + 4.35}]
        }
    }

    # the gates that hang below the row lie along the stubs, so bit 4 hangs enn there and the rest enp
    set rows [expr {$ennBelow ? {enn 6.3 enp 7.7} : {enp 6.3 enn 7.7}}]
    set enables(enp) {}
    set enables(enn) {}
    for {set i 0} {$i < $switches} {incr i} {
        set xg [expr {$x + 0.4 + 0.8 * $i}]
        set outer [expr {$i % 4 == 0 || $i % 4 == 3}]
        set net [expr {$outer != $flip ? "enp" : "enn"}]
        set yc [expr {$y + [dict get $rows $net]}]
        if {$yc < $y + 7.0} {
            thdac_gate $xg [expr {$y + 6.15}] [expr {$y + 7.33}]
        } else {
            thdac_gate $xg [expr {$y + 6.67}] [expr {$y + 7.85}]
        }
        lappend enables($net) $xg
        if {$i % 4 < 2} {
            thdac_pcont $xg $yc
            thdac_via1 $xg $yc t
        }
    }
    foreach net {enp enn} {
        set yc [expr {$y + [dict get $rows $net]}]
        set first [lindex $enables($net) 0]
        set last [lindex $enables($net) end]
        thdac_box poly [expr {$first - 0.065}] [expr {$yc - 0.15}] [expr {$last + 0.065}] [expr {$yc + 0.15}]
        if {$net eq "enp"} {
            thdac_box metal2 [expr {$x - 0.15}] [expr {$yc - 0.145}] [expr {$last + 0.15}] [expr {$yc + 0.145}]
        } else {
            thdac_box metal2 [expr {$first - 0.15}] [expr {$yc - 0.145}] [expr {max($last + 0.15, $x + 3.35)}] [expr {$yc + 0.145}]
        }
    }

    # dump switches in islands of d, vdd, d
    set pairs [expr {($units + 1) / 2}]
    for {set p 0} {$p < $pairs} {incr p} {
        set xp [expr {$x + 3.2 * $p}]
        set gates [expr {$units == 1 ? 1 : 2}]
        set right [expr {$gates == 1 ? 1.75 : 2.55}]
        thdac_box ndiff [expr {$xp + 0.65}] [expr {$y + 8.25}] [expr {$xp + $right}] [expr {$y + 8.55}]
        thdac_cont ndiffc [expr {$xp + 0.8}] [expr {$y + 8.4}]
        thdac_cont ndiffc [expr {$xp + 1.6}] [expr {$y + 8.4}]
        thdac_m1 [expr {$xp + 1.6}] [expr {$y + 8.35}] [expr {$y + 9.7}]
        thdac_gate [expr {$xp + 1.2}] [expr {$y + 8.07}] [expr {$y + 9.25}]
        if {$gates == 2} {
            thdac_cont ndiffc [expr {$xp + 2.4}] [expr {$y + 8.4}]
            thdac_gate [expr {$xp + 2.0}] [expr {$y + 8.07}] [expr {$y + 9.25}]
        }
        thdac_pcont [expr {$xp + 2.4}] [expr {$y + 9.1}]
        thdac_via1 [expr {$xp + 2.4}] [expr {$y + 9.1}] t
    }
    set mxEnd [expr {$x + 3.2 * ($pairs - 1) + 2.55}]
    thdac_box poly [expr {$x + 1.135}] [expr {$y + 8.95}] $mxEnd [expr {$y + 9.25}]
    thdac_box metal2 [expr {$x + 1.05}] [expr {$y + 8.955}] $mxEnd [expr {$y + 9.245}]

    # enables and code to the gates in the band at 11.8
    thdac_m3 $x [expr {$y + [dict get $rows enp]}] 11.8
    thdac_via2 $x [expr {$y + [dict get $rows enp]}]
    thdac_m3 [expr {$x + 3.2}] [expr {$y + [dict get $rows enn]}] 11.8
    thdac_via2 [expr {$x + 3.2}] [expr {$y + [dict get $rows enn]}]
    thdac_m3 [expr {$x + 2.4}] [expr {min($y + 9.1, 11.8)}] $codeTop
    thdac_via2 [expr {$x + 2.4}] [expr {$y + 9.1}]
}

# keepers, clock switches and dumps of the summing nodes, clock inverter
proc thdac_keeper {x sumpY sumnY ly} {
    # keeper units: vss, sump, vss, sumn, vss
    thdac_box ndiff [expr {$x - 0.15}] 1.3 [expr {$x + 6.55}] 3.3
    foreach j {0 1 2 3 4} {
        set xc [expr {$x + 1.6 * $j}]
        thdac_cstrip ndiffc $xc 1.37 3.23
        switch $j {
            1 {
                thdac_m1 $xc 1.32 $sumpY
                thdac_via1 $xc $sumpY
            }
            3 {
                thdac_m1 $xc 1.32 $sumnY
                thdac_via1 $xc $sumnY
            }
            default {
                thdac_m1 $xc 0.3 3.28
                thdac_pcont $xc 3.7
                thdac_via1 $xc 3.7 t
            }
        }
    }
    foreach i {0 1 2 3} {
        thdac_gate [expr {$x + 0.8 + 1.6 * $i}] 1.12 3.85 1.0
    }

    # vdd, sump, outp | outn, sumn, vdd, mirrored about x + 3.2
    thdac_box ndiff [expr {$x + 1.05}] 6.65 [expr {$x + 2.95}] 8.65
    thdac_box ndiff [expr {$x + 3.45}] 6.65 [expr {$x + 5.35}] 8.65
    foreach xl {1.2 2.0 2.8 3.6 4.4 5.2} {
        thdac_cstrip ndiffc [expr {$x + $xl}] 6.72 8.58
    }
    thdac_m1 [expr {$x + 2.0}] [expr {$sumpY - 0.14}] 6.7
    thdac_box metal1 [expr {$x + 1.52}] [expr {$sumpY - 0.14}] [expr {$x + 2.08}] [expr {$sumpY + 0.14}]
    thdac_m1 [expr {$x + 4.4}] [expr {$sumnY - 0.14}] 6.7
    thdac_box metal1 [expr {$x + 4.32}] [expr {$sumnY - 0.14}] [expr {$x + 4.88}] [expr {$sumnY + 0.14}]
    thdac_m1 [expr {$x + 1.2}] 8.5 9.7
    thdac_m1 [expr {$x + 5.2}] 8.5 9.7

    # clk gates bridged below, clkb gates above
    thdac_gate [expr {$x + 2.4}] 6.15 8.83
    thdac_gate [expr {$x + 4.0}] 6.15 8.83
    thdac_box poly [expr {$x + 2.335}] 6.15 [expr {$x + 4.065}] 6.45
    thdac_pcont [expr {$x + 3.2}] 6.3 h
    thdac_via1 [expr {$x + 3.2}] 6.3 h
    thdac_box metal2 [expr {$x + 3.1}] 6.155 [expr {$x + 6.1}] 6.445
    thdac_via2 [expr {$x + 6.0}] 6.3
    thdac_gate [expr {$x + 1.6}] 6.47 9.35
    thdac_gate [expr {$x + 4.8}] 6.47 9.35
    thdac_box poly [expr {$x + 1.535}] 9.05 [expr {$x + 4.865}] 9.35
    thdac_pcont [expr {$x + 2.0}] 9.2 h
    thdac_via1 [expr {$x + 2.0}] 9.2 h
    thdac_box metal2 [expr {$x + 0.7}] 9.055 [expr {$x + 2.1}] 9.345
    thdac_via2 [expr {$x + 0.8}] 9.2
    thdac_m3 [expr {$x + 0.8}] 9.2 [expr {$ly + 0.15}]
    thdac_via2 [expr {$x + 0.8}] [expr {$ly + 0.15}]
    thdac_m3 [expr {$x + 6.0}] 6.3 [expr {$ly + 7.0}]
    thdac_via2 [expr {$x + 6.0}] [expr {$ly + 0.8}]
    thdac_via2 [expr {$x + 6.0}] [expr {$ly + 4.05}]

    # outputs up to their pins
    foreach xl {2.8 3.6} xp {2.3 4.1} {
        thdac_m1 [expr {$x + $xl}] 8.5 9.2
        thdac_via1 [expr {$x + $xl}] 9.2
        thdac_box metal2 [expr {$x + $xl - 0.1}] 9.055 [expr {$x + $xl + 0.1}] 10.35
        thdac_box metal2 [expr {min($x + $xl, $x + $xp) - 0.15}] 10.05 [expr {max($x + $xl, $x + $xp) + 0.1}] 10.35
        thdac_via2 [expr {$x + $xp}] 10.2
    }

    # clock inverter, input on both clk tracks, output on both clkb tracks
    thdac_box ndiff [expr {$x + 4.65}] [expr {$ly + 1.35}] [expr {$x + 5.75}] [expr {$ly + 1.85}]
    thdac_box pdiff [expr {$x + 4.65}] [expr {$ly + 2.55}] [expr {$x + 5.75}] [expr {$ly + 3.55}]
    thdac_cstrip ndiffc [expr {$x + 4.8}] [expr {$ly + 1.42}] [expr {$ly + 1.78}]
    thdac_cstrip ndiffc [expr {$x + 5.6}] [expr {$ly + 1.42}] [expr {$ly + 1.78}]
    thdac_cstrip pdiffc [expr {$x + 4.8}] [expr {$ly + 2.62}] [expr {$ly + 3.48}]
    thdac_cstrip pdiffc [expr {$x + 5.6}] [expr {$ly + 2.62}] [expr {$ly + 3.48}]
    thdac_m1 [expr {$x + 4.8}] 15.6 [expr {$ly + 1.83}]
    thdac_m1 [expr {$x + 4.8}] [expr {$ly + 2.57}] [expr {$ly + 5.05}]
    thdac_m1 [expr {$x + 5.6}] $ly [expr {$ly + 4.8}]
    thdac_via1 [expr {$x + 5.6}] [expr {$ly + 0.15}]
    thdac_via1 [expr {$x + 5.6}] [expr {$ly + 4.65}]
    thdac_gate [expr {$x + 5.2}] [expr {$ly + 0.65}] [expr {$ly + 4.2}]
    thdac_pcont [expr {$x + 5.2}] [expr {$ly + 0.8}]
    thdac_via1 [expr {$x + 5.2}] [expr {$ly + 0.8}] t
    thdac_pcont [expr {$x + 5.2}] [expr {$ly + 4.05}]
    thdac_via1 [expr {$x + 5.2}] [expr {$ly + 4.05}] t

    # sign latch and its outputs to the sign tracks
    thdac_latch $x $ly
    thdac_via12 [expr {$x + 1.6}] [expr {$ly + 2.0}]
    thdac_m3 [expr {$x + 1.6}] 13.85 [expr {$ly + 2.0}]
    thdac_via2 [expr {$x + 1.6}] 13.85
    thdac_m3 [expr {$x + 2.4}] 14.45 [expr {$ly + 2.0}]
    thdac_via2 [expr {$x + 2.4}] 14.45
}

proc draw_thdac {} {
    load thdac
    select top cell
    select area
    delete

    # columns: bit 4 at the capacitor, keepers and outputs at the right edge
    set xt 31.0
    set x $xt
    set columns {}
    foreach bit {4 2 1 0} {
        set units [expr {1 << $bit}]
        lappend columns [list $bit $x 0 $units]
        set x [expr {$x + max(1.6 * $units + 0.8, 4.0)}]
    }
    set xk $x

    # bit 3 stands on the vss rail of the gates, above bit 4, with its gates beside those of bit 4
    set x3 [expr {$xt + 4.0}]
    set y3 14.65
    lappend columns [list 3 $x3 $y3 8]

    set width [expr {$xk + 7.4}]
    set height 28.4
    set xl [expr {$xt - 0.5}]
    set xr [expr {$width - 0.3}]

    # code latches grouped next to the clock inverter, to keep the clock tracks short
    set ly 17.8
    set xg [expr {$xk - 20.5}]

    # rails and ties
    thdac_box metal1 $xl 0.3 $xr 0.9
    thdac_box ptap [expr {$xl + 0.1}] 0.4 [expr {$xr - 0.1}] 0.8
    thdac_box metal1 $xl 9.6 $xr 10.3
    thdac_box ntap [expr {$xl + 0.1}] 9.75 [expr {$xr - 0.1}] 10.15
    # wells stay over 2.28 um high, or the gds read-back makes them pnp bases
    thdac_box nwell [expr {$xl - 0.2}] 9.3 [expr {$xr + 0.2}] 11.9
    thdac_box metal1 $xl 14.95 $xr 15.65
    thdac_box ptap [expr {$xl + 0.1}] 15.1 [expr {$xr - 0.1}] 15.5
    thdac_box metal1 $xg [expr {$ly + 5.0}] $xr [expr {$ly + 5.6}]
    thdac_box ntap [expr {$xg + 0.1}] [expr {$ly + 5.1}] [expr {$xr - 0.1}] [expr {$ly + 5.5}]
    thdac_box nwell [expr {$xg - 0.2}] [expr {$ly + 2.24}] [expr {$xr + 0.2}] [expr {$ly + 5.75}]
    for {set xc [expr {$xl + 0.4}]} {$xc < $xr - 0.3} {set xc [expr {$xc + 0.8}]} {
        thdac_box ptapc [expr {$xc - 0.08}] 0.52 [expr {$xc + 0.08}] 0.68
        thdac_box ntapc [expr {$xc - 0.08}] 9.87 [expr {$xc + 0.08}] 10.03
        thdac_box ptapc [expr {$xc - 0.08}] 15.22 [expr {$xc + 0.08}] 15.38
        if {$xc > $xg + 0.3} {
            thdac_box ntapc [expr {$xc - 0.08}] [expr {$ly + 5.22}] [expr {$xc + 0.08}] [expr {$ly + 5.38}]
        }
    }

    # shared tracks
    thdac_box metal2 29.45 3.555 [expr {$xk + 6.5}] 3.845
    thdac_box poly [expr {$xt - 0.15}] 3.55 [expr {$xk + 6.55}] 3.85

    # sump and sumn swap tracks after bit 4, so that each has as many long stubs as short ones
    set xs [expr {$xt + 25.7}]
    thdac_box metal2 [expr {$xt - 0.2}] 4.85 [expr {$xs + 0.42}] 5.15
    thdac_box metal2 [expr {$xs + 0.22}] 4.85 [expr {$xs + 0.42}] 5.8
    thdac_box metal2 [expr {$xs + 0.22}] 5.5 [expr {$xk + 4.95}] 5.8
    thdac_box metal2 [expr {$xt - 0.2}] 5.5 [expr {$xs - 0.2}] 5.8
    thdac_via2 [expr {$xs - 0.35}] 5.65
    thdac_box metal3 [expr {$xs - 0.45}] 4.9 [expr {$xs - 0.25}] 5.795
    thdac_box metal3 [expr {$xs - 0.45}] 4.9 [expr {$xs + 1.2}] 5.1
    thdac_via2 [expr {$xs + 1.1}] 5.0
    thdac_box metal2 [expr {$xs + 0.65}] 4.85 [expr {$xk + 4.95}] 5.15
    thdac_box metal2 [expr {$xt - 0.2}] 13.705 [expr {$xk + 2.55}] 13.995
    thdac_box metal2 [expr {$xt - 0.2}] 14.305 [expr {$xk + 3.0}] 14.595
    foreach {y1 end} {0.005 5.75 0.655 6.15 3.905 6.15 4.505 5.75} {
        thdac_box metal2 [expr {$xg + 0.3}] [expr {$ly + $y1}] [expr {$xk + $end}] [expr {$ly + $y1 + 0.29}]
    }

    # codeb of bits 4 to 2 crosses to its latch on its own track
    set codeTracks {4 16.0 3 25.5 2 17.2}
    foreach column $columns {
        lassign $column bit x y units
        set xlatch [expr {$xk - 4.0 * ($bit + 1)}]
        set codeTop [expr {$ly + 2.0}]
        if {[dict exists $codeTracks $bit]} {
            set codeTop [dict get $codeTracks $bit]
            thdac_box metal2 [expr {$x + 2.25}] [expr {$codeTop - 0.145}] [expr {$xlatch + 2.55}] [expr {$codeTop + 0.145}]
            thdac_via2 [expr {$xlatch + 2.4}] $codeTop
            thdac_m3 [expr {$xlatch + 2.4}] $codeTop [expr {$ly + 2.0}]
        }
        thdac_via2 [expr {$x + 2.4}] $codeTop
        if {$bit == 4} {
            thdac_slice $x $y $units 0 1 5.0 5.65 $codeTop
        } else {
            thdac_slice $x $y $units [expr {$bit % 2}] 0 5.65 5.0 $codeTop
        }
        thdac_nor $x
        thdac_latch $xlatch $ly
        thdac_m3 $xlatch [expr {$ly + 2.0}] [expr {$ly + 7.0}]
    }
    thdac_keeper $xk 5.65 5.0 $ly

    # services of bit 3: nbias, summing nodes and vdd
    set x3end [expr {$x3 + 12.95}]
    thdac_box poly [expr {$x3 - 0.15}] [expr {$y3 + 3.55}] [expr {$x3 + 12.95}] [expr {$y3 + 3.85}]
    thdac_box metal2 29.45 [expr {$y3 + 3.555}] [expr {$x3end + 0.15}] [expr {$y3 + 3.845}]
    thdac_m3 29.6 14.0 [expr {$y3 + 3.7}]
    thdac_via2 29.6 [expr {$y3 + 3.7}]
    thdac_box metal2 [expr {$x3 - 0.2}] [expr {$y3 + 4.85}] $x3end [expr {$y3 + 5.15}]
    thdac_box metal2 [expr {$x3 - 0.2}] [expr {$y3 + 5.5}] $x3end [expr {$y3 + 5.8}]
    foreach xlink {44.6 45.4} ylow {5.0 5.65} yhigh {5.65 5.0} {
        thdac_via2 $xlink $ylow
        thdac_m3 $xlink $ylow [expr {$y3 + $yhigh}]
        thdac_via2 $xlink [expr {$y3 + $yhigh}]
    }
    thdac_box metal1 [expr {$x3 - 0.5}] [expr {$y3 + 9.6}] [expr {$x3end + 0.25}] [expr {$y3 + 10.3}]
    foreach xs {36.2 46.6} {
        thdac_via12 $xs [expr {$y3 + 9.95}]
        thdac_m3 $xs [expr {$y3 + 9.95}] [expr {$height - 1.2}]
    }

    # supply straps and their drops
    thdac_box metal3 0 0 $width 1.2
    thdac_box metal3 0 [expr {$height - 1.2}] $width $height
    for {set xc [expr {$xl + 0.8}]} {$xc < $xr - 0.3} {set xc [expr {$xc + 3.2}]} {
        thdac_via12 $xc 0.6
    }
    set vddDrops {}
    set vssDrops {}
    # bit 2 keeps its drops clear of the latches above it
    foreach column $columns {
        lassign $column bit x y units
        switch $bit {
            4 {
                lappend vddDrops [expr {$x + 1.2}]
                lappend vssDrops [expr {$x + 5.6}] [expr {$x + 17.6}]
            }
            2 {
                lappend vddDrops [expr {$x + 4.4}]
                lappend vssDrops [expr {$x + 5.6}]
            }
            3 {}
            default {
                lappend vddDrops [expr {$x + 1.2}]
            }
        }
    }
    lappend vddDrops [expr {$xk + 5.2}]
    lappend vssDrops [expr {$xk + 6.8}]
    foreach xs $vddDrops {
        thdac_via12 $xs 9.95
        if {$xs > $xg} {
            thdac_via12 $xs [expr {$ly + 5.3}]
        }
        thdac_m3 $xs 9.95 [expr {$height - 1.2}]
    }
    foreach xs $vssDrops {
        thdac_via12 $xs 15.3
        thdac_m3 $xs 1.2 15.3
    }

    # mim capacitor: metal5 bottom plate on vss, topmetal1 plate on nbias
    # vias to the bottom plate stay 0.81 um clear of the mim, so the plate gets a tab over the vss strap
    box 0.4um 1.0um 0.4um 1.0um
    magic::gencell sg13g2::cap_cmim thdac_cap w 26 l 26 m 1
    thdac_box metal5 0.4 0.2 27.6 1.0
    thdac_box metal6 25.8 13.7 30.3 15.5
    thdac_box metal5 29.0 14.0 30.2 15.2
    thdac_box via5 29.29 14.29 29.91 14.91
    thdac_box metal4 29.3 13.7 29.9 14.5
    thdac_box via4 29.5 14.2 29.7 14.4
    thdac_box via3 29.5 13.8 29.7 14.0
    thdac_box metal3 29.5 3.555 29.7 14.1
    thdac_box metal3 29.45 13.65 29.75 14.15
    thdac_via2 29.6 3.7
    thdac_box metal4 0.6 0.2 27.4 1.0
    for {set xc 1.0} {$xc < 27.0} {set xc [expr {$xc + 1.0}]} {
        thdac_box via4 $xc 0.3 [expr {$xc + 0.2}] 0.5
        thdac_box via3 $xc 0.7 [expr {$xc + 0.2}] 0.9
    }

    # pins, in the order of the subcircuit
    set yp [expr {$ly + 7.0}]
    foreach bit {0 1 2 3 4} {
        set xp [expr {$xk - 4.0 * ($bit + 1)}]
        thdac_port code$bit [expr {$bit + 1}] [expr {$xp - 0.3}] $yp [expr {$xp + 0.3}] [expr {$yp + 0.6}]
    }
    thdac_m3 $xk [expr {$ly + 2.0}] $yp
    thdac_port sign 6 [expr {$xk - 0.3}] $yp [expr {$xk + 0.3}] [expr {$yp + 0.6}]
    thdac_port clk 7 [expr {$xk + 5.7}] $yp [expr {$xk + 6.3}] [expr {$yp + 0.6}]
    thdac_port nbias 8 29.3 4.7 29.9 5.3
    thdac_port outp 9 [expr {$xk + 2.0}] 9.9 [expr {$xk + 2.6}] 10.5
    thdac_port outn 10 [expr {$xk + 3.8}] 9.9 [expr {$xk + 4.4}] 10.5
    thdac_port vdd 11 0 [expr {$height - 1.2}] $width $height
    thdac_port vss 12 0 0 $width 1.2

    select top cell
    save thdac
}

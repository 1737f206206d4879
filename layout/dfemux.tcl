proc dfemux_paint {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# gate contact offset, stripe offset and stripe height of the kit's pcell,
# measured from its origin; narrow devices get wider contact heads
proc dfemux_shape {w l} {
    if {$w >= 0.3} {
        return [list [expr {$w / 2.0 + 0.125}] 0.255 0.095]
    } elseif {$l < 0.2} {
        return {0.235 0.285 0.135}
    } else {
        return {0.205 0.37 0.1}
    }
}

# place a device by its gate contact, return its left and right stripes and their height
proc dfemux_mos {name device w l x pad} {
    lassign [dfemux_shape $w $l] offset dx dy
    if {$device eq "sg13_lv_nmos"} {
        set y [expr {$pad - $offset}]
        set stripe [expr {$y - $dy}]
        set contacts {topc 1 botc 0}
    } else {
        set y [expr {$pad + $offset}]
        set stripe [expr {$y + $dy}]
        set contacts {topc 0 botc 1}
    }
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$device $name w $w l $l nf 1 m 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$contacts
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
    return [list [expr {$x - $dx}] [expr {$x + $dx}] $stripe]
}

proc dfemux_via1 {x y} {
    dfemux_paint metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    dfemux_paint metal2 [expr {$x - 0.14}] [expr {$y - 0.15}] [expr {$x + 0.14}] [expr {$y + 0.15}]
    dfemux_paint via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc dfemux_via2 {x y} {
    dfemux_paint metal2 [expr {$x - 0.14}] [expr {$y - 0.15}] [expr {$x + 0.14}] [expr {$y + 0.15}]
    dfemux_paint metal3 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    dfemux_paint via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a lone via stack needs a longer metal2 pad for the minimum area
proc dfemux_stack {x y {along y}} {
    dfemux_via1 $x $y
    dfemux_via2 $x $y
    if {$along eq "y"} {
        dfemux_paint metal2 [expr {$x - 0.14}] [expr {$y - 0.26}] [expr {$x + 0.14}] [expr {$y + 0.26}]
    } else {
        dfemux_paint metal2 [expr {$x - 0.26}] [expr {$y - 0.14}] [expr {$x + 0.26}] [expr {$y + 0.14}]
    }
}

# stack on a stripe, moved off the gate contact and with metal1 for the minimum area;
# returns the height of the via
proc dfemux_drop {x y side} {
    if {$side eq "n"} {
        set via [expr {$y - 0.1}]
        dfemux_paint metal1 [expr {$x - 0.15}] [expr {$via - 0.21}] [expr {$x + 0.15}] [expr {$via + 0.105}]
    } else {
        set via [expr {$y + 0.1}]
        dfemux_paint metal1 [expr {$x - 0.15}] [expr {$via - 0.105}] [expr {$x + 0.15}] [expr {$via + 0.21}]
    }
    dfemux_stack $x $via
    return $via
}

proc dfemux_riser {x y1 y2} {
    dfemux_paint metal3 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.15}] \
        [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.15}]
}

proc dfemux_to_vss {x y} {
    dfemux_paint metal1 [expr {$x - 0.13}] 1.1 [expr {$x + 0.13}] $y
}

proc dfemux_to_vdd {x y} {
    global dfemux_lift
    dfemux_paint metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {12.0 + $dfemux_lift}]
}

proc dfemux_jumper {x1 y1 x2 y2} {
    dfemux_paint metal1 [expr {$x1 - 0.13}] [expr {min($y1, $y2) - 0.105}] \
        [expr {$x2 + 0.13}] [expr {max($y1, $y2) + 0.105}]
}

proc dfemux_port {name index x y} {
    dfemux_paint metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    label $name c metal3
    port make $index
}

proc dfemux_rail {name index y1 y2 width} {
    dfemux_paint metal3 0 $y1 $width $y2
    box 0.2um [format %.3fum $y1] 0.8um [format %.3fum $y2]
    label $name c metal3
    port make $index
}

proc draw_dfemux {} {
    load dfemux
    drc off

    # start from an empty cell when drawn twice in one session
    box -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    # the input nands' nmos stacks sit 1.4 um taller than the rest of the row
    global dfemux_lift
    set dfemux_lift 1.4
    set lift $dfemux_lift
    set width 33.0
    set height [expr {13.3 + $lift}]
    set ngate [expr {3.4 + $lift}]
    set pgate [expr {8.6 + $lift}]
    set pitch 1.11

    # channel tracks, bottom up
    set k 0
    foreach net {rest restb seli selbi ap an bp bn} {
        dict set track $net [expr {3.9 + $lift + 0.6 * $k}]
        incr k
    }
    foreach {net like} {nap rest yn rest nan restb nbn seli yp selbi nbp ap} {
        dict set track $net [dict get $track $like]
    }
    set reach [dict create]

    # substrate tap and vss rail
    dfemux_paint ptap 0.3 0.2 [expr {$width - 0.3}] 1.2
    dfemux_paint ptapc 0.45 0.45 [expr {$width - 0.45}] 0.95
    dfemux_paint metal1 0.2 0.2 [expr {$width - 0.2}] 1.2
    dfemux_paint metal2 0.2 0.2 [expr {$width - 0.2}] 1.2

    # nwell, well tap and vdd rail
    dfemux_paint nwell 3.9 [expr {8.3 + $lift}] 31.0 [expr {13.2 + $lift}]
    dfemux_paint ntap 4.2 [expr {11.9 + $lift}] 30.7 [expr {12.9 + $lift}]
    dfemux_paint ntapc 4.45 [expr {12.15 + $lift}] 30.45 [expr {12.65 + $lift}]
    dfemux_paint metal1 0.2 [expr {11.9 + $lift}] [expr {$width - 0.2}] [expr {12.9 + $lift}]
    dfemux_paint metal2 0.2 [expr {11.9 + $lift}] [expr {$width - 0.2}] [expr {12.9 + $lift}]

    for {set x 0.7} {$x < $width - 0.4} {set x [expr {$x + 1.0}]} {
        foreach y [list 0.7 [expr {12.4 + $lift}]] {
            dfemux_paint via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            dfemux_paint via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }

    # select gates: sel and selb pass to seli and selbi while rest is high
    foreach {x nname pname outside inside yport} {
        4.8 XMN18 XMP18 sel seli 6.3
        6.4 XMN19 XMP19 selb selbi 7.5
    } {
        set yport [expr {$yport + $lift}]
        lassign [dfemux_mos $nname sg13_lv_nmos 0.6 0.13 $x $ngate] nl nr ny
        lassign [dfemux_mos $pname sg13_lv_pmos 0.6 0.13 $x $pgate] pl pr py
        dfemux_riser $nl [dfemux_drop $nl $ny n] [dfemux_drop $pl $py p]
        set port($outside) [list [expr {$nl - 0.17}] $yport]
        dfemux_riser $nr [dfemux_drop $nr $ny n] [dfemux_drop $pr $py p]
        dfemux_via2 $nr [dict get $track $inside]
        dict lappend reach $inside $nr

        # split gate: rest on the nmos from below, restb on the pmos from above
        dfemux_paint metal1 [expr {$x - 0.1}] $ngate [expr {$x + 0.1}] [dict get $track rest]
        dfemux_via1 $x [dict get $track rest]
        dfemux_paint metal1 [expr {$x - 0.1}] [dict get $track restb] [expr {$x + 0.1}] $pgate
        dfemux_via1 $x [dict get $track restb]
        dict lappend reach rest $x
        dict lappend reach restb $x
    }

    # keeper pair, then the restb inverter
    foreach {x nname pname nw pw l gate out} {
        8.0 XMN21 XMP21 0.15 0.15 0.3 seli selbi
        9.4 XMN20 XMP20 0.15 0.15 0.3 selbi seli
        10.8 XMN17 XMP17 0.15 0.3 0.13 rest restb
    } {
        lassign [dfemux_mos $nname sg13_lv_nmos $nw $l $x $ngate] nl nr ny
        lassign [dfemux_mos $pname sg13_lv_pmos $pw $l $x $pgate] pl pr py
        dfemux_to_vss $nl $ny
        dfemux_to_vdd $pl $py
        set y [dict get $track $out]
        dfemux_riser $nr [dfemux_drop $nr $ny n] $y
        dfemux_riser $pr [dfemux_drop $pr $py p] $y
        dfemux_via2 $nr $y
        dict lappend reach $out $nr
        dfemux_paint metal1 [expr {$x - 0.1}] $ngate [expr {$x + 0.1}] $pgate
        dfemux_via1 $x [dict get $track $gate]
        dict lappend reach $gate $x
    }

    # rest detector: parallel nmos, series pmos
    set x 12.3
    set index 0
    foreach {input nname pname} {ap XMN13 XMP13 an XMN14 XMP14 bp XMN15 XMP15 bn XMN16 XMP16} {
        lassign [dfemux_mos $nname sg13_lv_nmos 0.15 0.13 $x $ngate] nl nr ny
        lassign [dfemux_mos $pname sg13_lv_pmos 0.45 0.13 $x $pgate] pl pr py
        dfemux_paint metal1 [expr {$x - 0.1}] $ngate [expr {$x + 0.1}] $pgate
        dfemux_via1 $x [dict get $track $input]
        dict lappend reach $input $x
        if {$index % 2 == 0} {
            dfemux_to_vss $nl $ny
            set nlast $nr
        } else {
            dfemux_to_vss $nr $ny
            dfemux_jumper $nlast $ny $nl $ny
            set xj [expr {($nlast + $nl) / 2.0}]
            dfemux_stack $xj $ny x
            dfemux_riser $xj $ny [dict get $track rest]
            dfemux_via2 $xj [dict get $track rest]
            dict lappend reach rest $xj
        }
        if {$index == 0} {
            dfemux_to_vdd $pl $py
        } else {
            dfemux_jumper $plast $py $pl $py
        }
        set plast $pr
        set x [expr {$x + $pitch}]
        incr index
    }
    dfemux_riser $plast [dfemux_drop $plast $py p] [dict get $track rest]
    dfemux_via2 $plast [dict get $track rest]
    dict lappend reach rest $plast

    # nand pairs: four input gates, then the two outputs
    foreach {x first second out nw pw1 pw2 names} {
        17.0 ap seli nap 2.8 0.6 0.3 {XMN1 XMN2 XMP1 XMP2}
        19.4 an seli nan 2.8 0.6 0.3 {XMN7 XMN8 XMP7 XMP8}
        21.8 bp selbi nbp 2.8 0.6 0.3 {XMN3 XMN4 XMP3 XMP4}
        24.2 bn selbi nbn 2.8 0.6 0.3 {XMN9 XMN10 XMP9 XMP10}
        26.6 nap nbp yp 0.6 2.6 2.6 {XMN5 XMN6 XMP5 XMP6}
        29.0 nan nbn yn 0.6 2.6 2.6 {XMN11 XMN12 XMP11 XMP12}
    } {
        lassign $names ntop nbottom pfirst psecond
        set x2 [expr {$x + $pitch}]
        lassign [dfemux_mos $ntop sg13_lv_nmos $nw 0.13 $x $ngate] n1l n1r n1y
        lassign [dfemux_mos $nbottom sg13_lv_nmos $nw 0.13 $x2 $ngate] n2l n2r n2y
        lassign [dfemux_mos $pfirst sg13_lv_pmos $pw1 0.13 $x $pgate] p1l p1r p1y
        lassign [dfemux_mos $psecond sg13_lv_pmos $pw2 0.13 $x2 $pgate] p2l p2r p2y
        set y [dict get $track $out]

        dfemux_riser $n1l [dfemux_drop $n1l $n1y n] $y
        dfemux_via2 $n1l $y
        dfemux_jumper $n1r $n1y $n2l $n2y
        dfemux_to_vss $n2r $n2y

        dfemux_to_vdd $p1l $p1y
        dfemux_jumper $p1r $p1y $p2l $p2y
        set xj [expr {($p1r + $p2l) / 2.0}]
        set yj [expr {($p1y + $p2y) / 2.0}]
        dfemux_stack $xj $yj x
        dfemux_riser $xj $yj $y
        dfemux_via2 $xj $y
        dfemux_to_vdd $p2r $p2y
        dict lappend reach $out $n1l $xj

        foreach xg [list $x $x2] gate [list $first $second] {
            dfemux_paint metal1 [expr {$xg - 0.1}] $ngate [expr {$xg + 0.1}] $pgate
            dfemux_via1 $xg [dict get $track $gate]
            dict lappend reach $gate $xg
        }
    }

    # ports: inputs staggered on the left, outputs on the right
    foreach {net x} {ap 0.35 an 1.35 bp 2.35 bn 3.35} {
        set port($net) [list $x [dict get $track $net]]
        dfemux_via2 $x [dict get $track $net]
        dict lappend reach $net $x
    }
    foreach {net x} {yp 31.3 yn 32.4} {
        set port($net) [list $x [dict get $track $net]]
        dfemux_via2 $x [dict get $track $net]
        dict lappend reach $net $x
    }

    # track segments from the first to the last drop of each net; nets that share a
    # track were ordered so that their segments stay apart
    dict for {net drops} $reach {
        set drops [lsort -real $drops]
        set y [dict get $track $net]
        dfemux_paint metal2 [expr {[lindex $drops 0] - 0.14}] [expr {$y - 0.15}] \
            [expr {[lindex $drops end] + 0.14}] [expr {$y + 0.15}]
    }

    # ports in subckt order
    set index 1
    foreach net {ap an bp bn sel selb yp yn} {
        lassign $port($net) x y
        dfemux_port $net $index $x $y
        incr index
    }
    dfemux_rail vdd 9 [expr {$height - 1.3}] $height $width
    dfemux_rail vss 10 0 1.3 $width

    select top cell
    save dfemux
}

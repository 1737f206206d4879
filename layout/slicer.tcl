proc slicer_paint {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# place a pcell with its own origin at x y
proc slicer_device {name device x y orient args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$device $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $def $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

# the pcell origin sits 0.095 um off the diffusion centre, away from the gate contacts
proc slicer_mos {name device w l nf x bottom} {
    if {$device eq "sg13_lv_nmos"} {
        set contacts {topc 1 botc 0}
        set y [expr {$bottom + $w / 2.0 + 0.095}]
    } else {
        set contacts {topc 0 botc 1}
        set y [expr {$bottom + $w / 2.0 - 0.095}]
    }
    slicer_device $name $device $x $y 0 w $w l $l nf $nf m 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$contacts
}

proc slicer_via1 {x y} {
    slicer_paint metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    slicer_paint metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    slicer_paint via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc slicer_via2 {x y} {
    slicer_paint metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    slicer_paint metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    slicer_paint via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a lone via stack needs a taller metal2 pad for the minimum area
proc slicer_stack {x y {along y}} {
    slicer_via1 $x $y
    slicer_via2 $x $y
    if {$along eq "y"} {
        slicer_paint metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    } else {
        slicer_paint metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    }
}

proc slicer_hwire {layer x1 x2 y} {
    slicer_paint $layer [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}

proc slicer_vwire {layer x y1 y2 {half 0.15}} {
    slicer_paint $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc slicer_port {name index x y} {
    slicer_paint metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    label $name c metal3
    port make $index
}

proc slicer_rail {name index y1 y2 width} {
    slicer_paint metal3 0 $y1 $width $y2
    box 0.2um [format %.3fum $y1] 0.8um [format %.3fum $y2]
    label $name c metal3
    port make $index
}

proc draw_slicer {} {
    load slicer
    drc off

    # start from an empty cell when drawn twice in one session
    box -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    set width 21.0
    set height 13.6
    set xc 9.4
    set pbottom 9.4
    set pgate [expr {$pbottom - 0.22}]
    set top [expr {$height - 1.55}]

    # substrate tap and vss rail
    slicer_paint ptap 0.3 0.2 [expr {$width - 0.3}] 1.2
    slicer_paint ptapc 0.45 0.45 [expr {$width - 0.45}] 0.95
    slicer_paint metal1 0.2 0.2 [expr {$width - 0.2}] 1.2
    slicer_paint metal2 0.2 0.2 [expr {$width - 0.2}] 1.2

    # nwell, well tap and vdd rail
    set ytap [expr {$height - 1.4}]
    slicer_paint nwell [expr {$xc - 8.0}] [expr {$pbottom - 0.6}] [expr {$xc + 8.0}] [expr {$height - 0.1}]
    slicer_paint ntap [expr {$xc - 7.7}] $ytap [expr {$xc + 7.7}] [expr {$ytap + 1.0}]
    slicer_paint ntapc [expr {$xc - 7.45}] [expr {$ytap + 0.25}] [expr {$xc + 7.45}] [expr {$ytap + 0.75}]
    slicer_paint metal1 0.2 $ytap [expr {$width - 0.2}] [expr {$ytap + 1.0}]
    slicer_paint metal2 0.2 $ytap [expr {$width - 0.2}] [expr {$ytap + 1.0}]

    for {set x 0.7} {$x < $width - 0.4} {set x [expr {$x + 1.0}]} {
        foreach y [list 0.7 [expr {$ytap + 0.5}]] {
            slicer_paint via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            slicer_paint via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }

    # tail resistor across the centre line
    slicer_device XRB rppd $xc 2.2 90 w 1 l 0.9 m 1 nx 1 guard 0 bar 0 vias 0
    set head 0.73

    foreach side {-1 1} {
        set x0 [expr {$xc + $side * 2.04}]
        set x1 [expr {$xc + $side * 3.93}]
        set x3 [expr {$xc + $side * 5.6}]
        set x11 [expr {$xc + $side * 7.045}]
        set x7 [expr {$xc + $side * 4.0}]
        set x9 [expr {$xc + $side * 2.6}]
        if {$side < 0} {
            set names {XM0P XM1 XM3 XM11 XM12 XM5 XM7 XM9}
            set own_latch 6.3
            set cross_latch 8.1
            set integrating 6.9
        } else {
            set names {XM0N XM2 XM4 XM13 XM14 XM6 XM8 XM10}
            set own_latch 8.1
            set cross_latch 6.3
            set integrating 7.5
        }
        lassign $names tail input latch buffer pbuffer platch pprelatch ppreth

        # nmos row; the pcell's w is per finger
        slicer_mos $tail sg13_lv_nmos 2 0.13 2 $x0 1.8
        slicer_mos $input sg13_lv_nmos 3 0.2 2 $x1 1.8
        slicer_mos $latch sg13_lv_nmos 2 0.2 1 $x3 1.8
        # inverter nmos with its source in the middle, so the inner drain stays under the op and on pins
        slicer_mos $buffer sg13_lv_nmos 3 0.13 2 [expr {$xc + $side * 7.3}] 1.8

        # pmos row
        slicer_mos $pbuffer sg13_lv_pmos 1.8 0.13 1 $x11 $pbottom
        slicer_mos $platch sg13_lv_pmos 2 0.2 1 $x3 $pbottom
        slicer_mos $pprelatch sg13_lv_pmos 1 0.13 1 $x7 $pbottom
        slicer_mos $ppreth sg13_lv_pmos 1 0.13 1 $x9 $pbottom

        # sources to the rails
        foreach dx {2.55 1.53 7.3} {
            slicer_vwire metal1 [expr {$xc + $side * $dx}] 1.1 2.0 0.13
        }
        foreach {dx bottom} {7.3 0.4 5.31 1.8 3.745 0.8 2.855 0.8} {
            slicer_vwire metal1 [expr {$xc + $side * $dx}] [expr {$pbottom + $bottom}] [expr {$ytap + 0.1}] 0.13
        }

        # tail node
        foreach dx {2.04 4.51 3.35} {
            slicer_via1 [expr {$xc + $side * $dx}] 2.2
        }
        slicer_via1 [expr {$xc + $side * $head}] 2.2
        slicer_hwire metal2 [expr {$xc + $side * $head}] [expr {$xc + $side * 4.51}] 2.2

        # integrating node from the input pair to the latch source
        slicer_via1 $x1 3.2
        slicer_stack [expr {$xc + $side * 5.31}] 3.2
        slicer_hwire metal2 $x1 [expr {$xc + $side * 5.31}] 3.2
        slicer_vwire metal3 [expr {$xc + $side * 5.31}] 3.05 [expr {$integrating + 0.15}]
        slicer_via2 [expr {$xc + $side * 5.31}] $integrating

        # latch node, nmos drain up to the pmos drains
        set xl [expr {$xc + $side * 5.89}]
        slicer_stack $xl 3.2
        set yd [expr {$pbottom + 0.5}]
        slicer_vwire metal3 $xl 3.05 [expr {$yd + 0.15}]
        slicer_via2 $xl $own_latch
        slicer_stack $xl $yd
        slicer_via1 [expr {$xc + $side * 4.255}] $yd
        slicer_hwire metal2 $xl [expr {$xc + $side * 4.255}] $yd

        # output inverter drains up to the port
        set xo [expr {$xc + $side * 6.79}]
        slicer_stack $xo 3.2
        slicer_via1 [expr {$xc + $side * 7.81}] 3.2
        slicer_hwire metal2 $xo [expr {$xc + $side * 7.81}] 3.2
        slicer_stack $xo [expr {$pbottom + 0.3}]
        slicer_vwire metal3 $xo 3.05 $top

        # precharge of the integrating node
        set xt [expr {$xc + $side * 2.345}]
        slicer_stack $xt $yd
        slicer_vwire metal3 $xt [expr {$integrating - 0.15}] [expr {$yd + 0.15}]
        slicer_via2 $xt $integrating

        # gates: tails on the lower clk track, precharge on the upper one
        slicer_paint metal1 [expr {$x0 - 0.45}] 3.92 [expr {$x0 + 0.45}] 4.12
        slicer_vwire metal1 $x0 4.0 5.7 0.1
        slicer_via1 $x0 5.7
        foreach x [list $x7 $x9] {
            slicer_vwire metal1 $x 8.7 $pgate 0.1
            slicer_via1 $x 8.7
        }
        slicer_vwire metal1 $x3 4.0 $pgate 0.1
        slicer_via1 $x3 $cross_latch
        slicer_paint metal1 [expr {$xc + $side * 7.3 - 0.5}] 4.92 [expr {$xc + $side * 7.3 + 0.5}] 5.12
        slicer_vwire metal1 $x11 5.02 $pgate 0.1
        slicer_via1 $x11 $own_latch

        # input gate straight up to its port
        slicer_paint metal1 [expr {$x1 - 0.5}] 4.92 [expr {$x1 + 0.5}] 5.12
        slicer_stack $x1 5.02
        slicer_vwire metal3 $x1 5.02 $top
    }

    # channel tracks, mirrored about the middle: clk, latp, thp, thn, latn, clk
    # the lower clk track runs as long as the upper one to load latp and latn alike
    slicer_hwire metal2 [expr {$xc - 4.0}] [expr {$xc + 4.0}] 5.7
    slicer_hwire metal2 [expr {$xc - 4.0}] [expr {$xc + 4.0}] 8.7
    slicer_hwire metal2 [expr {$xc - 7.045}] [expr {$xc + 5.6}] 6.3
    slicer_hwire metal2 0.5 [expr {$xc + 8.45}] 6.9
    slicer_hwire metal2 1.5 [expr {$xc + 10.15}] 7.5
    slicer_hwire metal2 [expr {$xc - 5.6}] [expr {$xc + 7.045}] 8.1

    # clk up the centre line
    slicer_via2 $xc 5.7
    slicer_via2 $xc 8.7
    slicer_vwire metal3 $xc 5.7 $top

    # trim links at the right end, turned to put their heads on the tracks
    slicer_device XR1 rsil [expr {$xc + 8.9}] 6.9 90 w 2 l 0.5 m 1 nx 1 guard 0 bar 0 vias 0
    slicer_device XR2 rsil [expr {$xc + 10.6}] 7.5 90 w 2 l 0.5 m 1 nx 1 guard 0 bar 0 vias 0
    slicer_via1 [expr {$xc + 8.45}] 6.9
    slicer_via1 [expr {$xc + 10.15}] 7.5
    slicer_stack [expr {$xc + 9.35}] 6.9 x
    slicer_stack [expr {$xc + 11.05}] 7.5 x

    # ports in subckt order
    slicer_port inp 1 [expr {$xc - 3.93}] [expr {$top - 0.3}]
    slicer_port inn 2 [expr {$xc + 3.93}] [expr {$top - 0.3}]
    slicer_port clk 3 $xc [expr {$top - 0.3}]
    slicer_port op 4 [expr {$xc - 6.79}] [expr {$top - 0.3}]
    slicer_port on 5 [expr {$xc + 6.79}] [expr {$top - 0.3}]
    slicer_via2 0.5 6.9
    slicer_via2 1.5 7.5
    slicer_port thp 6 0.5 6.9
    slicer_port thn 7 1.5 7.5
    slicer_port trp 8 [expr {$xc + 9.35}] 6.9
    slicer_port trn 9 [expr {$xc + 11.05}] 7.5
    slicer_rail vdd 10 [expr {$height - 1.3}] $height $width
    slicer_rail vss 11 0 1.3 $width

    select top cell
    save slicer
}

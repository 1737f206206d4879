proc pd_box {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pd_geometry {name} {
    # slot pitch 0.44 leaves 0.22 between 0.22 wide metal2 stubs
    dict get {
        slot 0.44 column 1.32 track 0.44 left 1.0 right 1.0
        nrow 1.8 vsstap 0.6 track0 2.95 prow_gap 0.8 vddtap 1.25
        half 0.11 overhang 0.145 nbus 1.2 pbus 0.5
    } $name
}

# kit pcell, placed by the centre of its channel
proc pd_fet {cells kind w l x y} {
    upvar 1 $cells cache
    set key "$kind $w $l"
    if {![info exists cache($key)]} {
        if {$kind eq "n"} {
            set contacts {topc 1 botc 0}
        } else {
            set contacts {topc 0 botc 1}
        }
        box 0 0 0 0
        magic::gencell sg13g2::sg13_lv_${kind}mos pd_probe w $w l $l nf 1 m 1 \
            guard 0 {*}$contacts viasrc 0 viadrn 0 viagate 0
        set def [instance list celldef pd_probe]
        select cell pd_probe
        delete
        set parent [cellname list self]
        load $def
        select top cell
        set whole [box values]
        select area ${kind}mos
        set channel [select bbox]
        select clear
        box values {*}$whole
        select area pc
        set contact [select bbox]
        select clear
        load $parent
        set cx [expr {([lindex $channel 0] + [lindex $channel 2]) / 2.0}]
        set cy [expr {([lindex $channel 1] + [lindex $channel 3]) / 2.0}]
        set gy [expr {([lindex $contact 1] + [lindex $contact 3]) / 2.0 - $cy}]
        set cache($key) [list $def $cx $cy $gy]
    }
    lassign $cache($key) def cx cy gy
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $def child [format %.3fum $cx] [format %.3fum $cy] parent [format %.3fum $x] [format %.3fum $y]
    return $gy
}

# one device of a column: terminals out to slots, supply on metal1 to the tap
proc pd_device {cells kind device x y} {
    upvar 1 $cells cache
    lassign $device w l left gate right port
    set slot [pd_geometry slot]
    set half [pd_geometry half]
    set over [pd_geometry overhang]
    set gy [pd_fet cache $kind $w $l $x $y]
    # the pcell sets its contacts further out on a dogbone diffusion
    if {$w < 0.3} {set reach [expr {$l / 2.0 + 0.22}]} else {set reach [expr {$l / 2.0 + 0.19}]}
    if {$kind eq "n"} {
        set supply vss
        set sign 1
    } else {
        set supply vdd
        set sign -1
    }

    # via1 pads take their end cap vertically, away from the gate contact
    set stubs {}
    foreach net [list $left $right] side {-1 1} tag {l r} {
        set sx [expr {$x + $side * $slot}]
        set inner [expr {$x + $side * $reach}]
        pd_box metal1 [expr {min($inner, $sx - 0.105)}] [expr {$y - 0.105}] \
            [expr {max($inner, $sx + 0.105)}] [expr {$y + 0.105}]
        pd_box metal1 [expr {$sx - 0.105}] [expr {$y - 0.145 - ($sign > 0 ? 0.06 : 0)}] \
            [expr {$sx + 0.105}] [expr {$y + 0.145 + ($sign < 0 ? 0.06 : 0)}]
        if {$net eq $supply} {
            set end [expr {$kind eq "n" ? [pd_geometry vsstap] : $y + [pd_geometry vddtap]}]
            pd_box metal1 [expr {$sx - $half}] [expr {min($y, $end)}] [expr {$sx + $half}] [expr {max($y, $end)}]
        } else {
            lappend stubs [list $net $sx $y $kind [expr {$port eq $tag}]]
        }
    }

    # gate via sits 0.1 beyond the poly contact to keep clear of the source and drain metal
    set vy [expr {$y + $gy + $sign * 0.1}]
    pd_box metal1 [expr {$x - 0.15}] [expr {min($y + $gy - $sign * 0.08, $vy + $sign * $over)}] \
        [expr {$x + 0.15}] [expr {max($y + $gy - $sign * 0.08, $vy + $sign * $over)}]
    lappend stubs [list $gate $x $vy $kind [expr {$port eq "g"}]]
    return $stubs
}

proc pd_inverter {in out wp lp wn ln {port ""}} {
    list [list $wp $lp $out $in vdd ""] [list $wn $ln $out $in vss $port]
}

# one flag: its stack from the foot to en, a keeper on every inner node,
# then its latch with the set node next to en
proc pd_flag {out x y gates keepers nodes w spares} {
    set last [expr {[llength $gates] - 1}]
    set columns {}
    for {set k $last} {$k >= 0} {incr k -1} {
        set above [expr {$k == 0 ? $x : [lindex $nodes [expr {$k - 1}]]}]
        set below [expr {$k == $last ? "vss" : [lindex $nodes $k]}]
        if {$k < $last} {
            lappend columns [list {} [list 0.15 0.13 vss [lindex $keepers $k] $below ""]]
        }
        lappend columns [list {} [list $w 0.13 $below [lindex $gates $k] $above ""]]
    }
    lappend columns \
        [pd_inverter $y $x 0.15 0.25 0.15 0.13] \
        [pd_inverter $x $y 0.3 0.13 0.15 0.13] \
        [list {} [list 0.6 0.13 $y clr vss ""]] \
        [pd_inverter $x $out 0.6 0.13 0.3 0.13 l]
    set index 0
    foreach spare $spares {
        lset columns $index 0 $spare
        incr index
    }
    return $columns
}

proc pd_via {x y layers} {
    foreach layer $layers {
        pd_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc draw_pd {} {
    set snap [snap]
    set units [units]
    load pd
    drc off
    snap internal
    units microns
    box -1000um -1000um 1000um 1000um
    select area
    delete

    # late clock input, the late window and its keeper at the left edge
    set window [list \
        [pd_inverter clk_late clk_lateb 0.3 0.13 0.15 0.13 g] \
        [list {} {0.6 0.13 vss clk_lateb no1 ""}] \
        [list {} {0.15 0.13 vss opb no1 ""}] \
        [list {} {0.6 0.13 vss clk_lateb no2 ""}] \
        [list {} {0.15 0.13 vss onb no2 ""}] \
        [list {0.15 0.13 pk clk_lateb open ""} {0.15 0.13 nk clk_lateb vss ""}] \
        [list {0.15 0.13 vdd clk_late pk ""} {0.15 0.13 open clk_late nk ""}] \
        [list {0.15 0.13 vdd decided pk ""} {0.15 0.13 vss decided nk ""}] \
        [pd_inverter open decided 0.15 0.13 0.15 0.13]]

    # op and on inputs with every other op and on gate beside them, which keeps the slicer's load low
    set inputs [list \
        [pd_inverter op opb 0.3 0.13 0.15 0.13 g] \
        [pd_inverter on onb 0.3 0.13 0.15 0.13 g] \
        [list {0.45 0.13 vdd op g1 ""} {0.3 0.13 vss op gate ""}] \
        [list {0.45 0.13 g1 on gate ""} {0.3 0.13 vss on gate ""}] \
        [list {0.45 0.13 po1 op po2 ""} {0.6 0.13 no1 op open ""}] \
        [list {0.45 0.13 po2 on open ""} {0.6 0.13 open on no2 ""}]]

    # flags, late ones first next to open, spare pmos of the window and the gate over the late feet
    set flags {}
    foreach flag {lateup latedn up dn} x {xlu xld xup xdn} y {ylu yld yup ydn} \
        gates {{en op clk_late open} {en on clk_late open} {en op} {en on}} \
        keepers {{enb opb clk_lateb} {enb onb clk_lateb} enb enb} \
        nodes {{lu1 lu2 lu3} {ld1 ld2 ld3} ua da} w {1 1 0.5 0.5} \
        spares {{{0.15 0.13 vdd opb po1 ""} {0.45 0.13 vdd clk_late po1 ""}}
            {{0.15 0.13 vdd onb po2 ""} {0.15 0.13 g1 onb vdd ""}} {} {}} {
        lappend flags {*}[pd_flag $flag $x $y $gates $keepers $nodes $w $spares]
    }

    # enable sampling
    set sampling [list \
        [pd_inverter cal calb 0.3 0.13 0.15 0.13 g] \
        [pd_inverter track trackb 0.3 0.13 0.15 0.13 g] \
        [list {0.3 0.13 ey cal disabled ""} {0.15 0.13 vss cal disabled ""}] \
        [list {0.3 0.13 ey track vdd ""} {0.3 0.13 ex track disabled ""}] \
        [list {0.3 0.13 ey sel vdd ""} {0.3 0.13 ex sel vss g}] \
        [list {0.15 0.13 ey calb vdd ""} {0.15 0.13 ex trackb vss ""}]]

    # enable latch
    set enable [list \
        [pd_inverter gate gateb 0.3 0.13 0.15 0.13] \
        [list {0.3 0.13 disabled gateb stored ""} {0.3 0.13 disabled gate stored ""}] \
        [pd_inverter stored storedb 0.3 0.13 0.15 0.13] \
        [pd_inverter storedb feedback 0.3 0.13 0.15 0.13] \
        [list {0.15 0.13 feedback gate stored ""} {}] \
        [list {0.15 0.13 en1 storedb vdd ""} {0.15 0.13 feedback gateb stored ""}] \
        [list {0.8 0.13 en1 clr vdd ""} {0.4 0.13 vss clr en g}] \
        [list {0.8 0.13 en1 stored en ""} {0.4 0.13 vss stored en ""}] \
        [pd_inverter en enb 0.3 0.13 0.15 0.13]]

    set columns [concat $window $inputs $flags $enable $sampling]

    set tracks {
        clk_lateb 0 ld2 0 ld1 0 yld 0 ua 0 yup 0 da 0 ydn 0 stored 0 cal 0 ex 0 no1 1 lu3 1
        lu2 1 lu1 1 clr 1 trackb 1 decided 2 gate 2 ey 2 no2 3 ylu 3 ld3 3 feedback 3 calb 3
        nk 4 on 4 gateb 4 track 4 open 5 disabled 5 pk 6 po1 6 enb 6 onb 7 en1 7 opb 8 en 8
        po2 9 storedb 9 clk_late 10 g1 11 op 12
    }
    set top 0
    foreach {net index} $tracks {set top [expr {max($top, $index)}]}
    set prow [expr {[pd_geometry track0] + $top * [pd_geometry track] + [pd_geometry prow_gap]}]
    set width [expr {[pd_geometry left] + ([llength $columns] - 1) * [pd_geometry column] + [pd_geometry right]}]

    set stubs [pd_devices $columns $prow]
    set pads [pd_wires $stubs $tracks {xup xdn xlu xld} $prow]
    pd_rails $width $prow [llength $columns]
    pd_ports $pads $width [expr {$prow + 2.1}]
    save pd
    snap $snap
    units {*}$units
}

proc pd_devices {columns prow} {
    set stubs {}
    set x [pd_geometry left]
    foreach column $columns {
        lassign $column pdevice ndevice
        if {$pdevice ne ""} {lappend stubs {*}[pd_device cells p $pdevice $x $prow]}
        if {$ndevice ne ""} {lappend stubs {*}[pd_device cells n $ndevice $x [pd_geometry nrow]]}
        set x [expr {$x + [pd_geometry column]}]
    }
    return $stubs
}

# metal2 stubs down or up to their metal3 tracks, joined where both rows meet on one net;
# a bused net crosses once and runs along metal2 buses under its nmos and over its pmos
proc pd_wires {stubs tracks buses prow} {
    set pitch [pd_geometry track]
    set half [pd_geometry half]
    set over [pd_geometry overhang]
    set track0 [pd_geometry track0]
    set rail(n) [pd_geometry nbus]
    set rail(p) [expr {$prow + [pd_geometry pbus]}]
    set vias {}
    set pads {}
    foreach stub $stubs {
        lassign $stub net sx sy kind port
        set key [format %.3f $sx]
        dict lappend slots $key $stub
        dict lappend reach $net $key
        lappend vias [list $sx $sy via1]
        if {$port} {lappend pads [list $net $sx $sy]}
    }

    # bused nets
    set crossing {}
    foreach net $buses {
        foreach key [lsort -real -unique [dict get $reach $net]] {
            set kinds [lmap stub [dict get $slots $key] {
                expr {[lindex $stub 0] eq $net ? [lindex $stub 3] : [continue]}
            }]
            if {[llength $kinds] == 2} {
                dict set crossing $net $key
                break
            }
        }
        if {![dict exists $crossing $net]} {error "pd: bused net $net has no slot shared by both rows"}
        foreach kind {n p} {
            set xs [lmap stub $stubs {
                expr {[lindex $stub 0] eq $net && [lindex $stub 3] eq $kind ? [lindex $stub 1] : [continue]}
            }]
            pd_box metal2 [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {$rail($kind) - $half}] \
                [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$rail($kind) + $half}]
        }
    }

    set tracked {}
    dict for {net keys} $reach {
        if {$net ni $buses && [llength [lsort -unique $keys]] > 1} {
            if {![dict exists $tracks $net]} {error "pd: net $net has no track"}
            dict set tracked $net [expr {$track0 + [dict get $tracks $net] * $pitch}]
        }
    }
    dict for {key list} $slots {
        set channel {}
        foreach stub $list {
            lassign $stub net sx sy kind
            if {$net ni $buses} {
                lappend channel $stub
            } elseif {[dict get $crossing $net] eq $key} {
                pd_box metal2 [expr {$sx - $half}] [expr {$rail(n) - $half}] [expr {$sx + $half}] [expr {$rail(p) + $half}]
            } else {
                pd_box metal2 [expr {$sx - $half}] [expr {min($sy - $over, $rail($kind) - $half)}] \
                    [expr {$sx + $half}] [expr {max($sy + $over, $rail($kind) + $half)}]
            }
        }
        set nets [lsort -unique [lmap stub $channel {lindex $stub 0}]]
        if {[llength $channel] > 2} {error "pd: slot $key is used [llength $channel] times"}
        if {[llength $channel] == 2 && [llength $nets] == 1} {
            set net [lindex $nets 0]
            set ys [lmap stub $channel {lindex $stub 2}]
            pd_box metal2 [expr {$key - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $over}] \
                [expr {$key + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $over}]
            if {[dict exists $tracked $net]} {lappend vias [list $key [dict get $tracked $net] via2]}
            continue
        }
        if {[llength $channel] == 2} {
            lassign [lsort -index 3 $channel] lower upper
            if {[dict get $tracks [lindex $upper 0]] < [dict get $tracks [lindex $lower 0]] + 2} {
                error "pd: slot $key crosses [lindex $lower 0] and [lindex $upper 0]"
            }
        }
        foreach stub $channel {
            lassign $stub net sx sy
            set ty [dict get $tracked $net]

            # a stub to a track next to its device grows into the device row for M2.d
            set grow [expr {max(0, 0.66 - abs($sy - $ty) - 2 * $over)}]
            set low [expr {min($sy, $ty) - $over - ($sy < $ty ? $grow : 0)}]
            set high [expr {max($sy, $ty) + $over + ($sy > $ty ? $grow : 0)}]
            pd_box metal2 [expr {$sx - $half}] $low [expr {$sx + $half}] $high
            lappend vias [list $sx $ty via2]
        }
    }
    dict for {net ty} $tracked {
        set xs [lsort -real [dict get $reach $net]]
        pd_box metal3 [expr {[lindex $xs 0] - $over}] [expr {$ty - $half}] \
            [expr {[lindex $xs end] + $over}] [expr {$ty + $half}]
    }
    foreach pad $pads {
        lassign $pad net x y
        pd_box metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        lappend vias [list $x $y via2]
    }
    foreach via $vias {
        lassign $via x y layer
        pd_via $x $y $layer
    }
    return $pads
}

# taps under the straps, tied at every column
proc pd_rails {width prow count} {
    set vsstap [pd_geometry vsstap]
    set vddtap [expr {$prow + [pd_geometry vddtap]}]
    pd_box nwell 0 [expr {$prow - 0.95}] $width [expr {$prow + 2.05}]
    pd_box psd 0.3 [expr {$vsstap - 0.3}] [expr {$width - 0.3}] [expr {$vsstap + 0.3}]
    pd_box psc 0.45 [expr {$vsstap - 0.15}] [expr {$width - 0.45}] [expr {$vsstap + 0.15}]
    pd_box metal1 0.4 [expr {$vsstap - 0.2}] [expr {$width - 0.4}] [expr {$vsstap + 0.2}]

    # the ntap is 1 um wide for NBL.a
    pd_box nsd 0.3 [expr {$vddtap - 0.5}] [expr {$width - 0.3}] [expr {$vddtap + 0.5}]
    pd_box nsc 0.45 [expr {$vddtap - 0.15}] [expr {$width - 0.45}] [expr {$vddtap + 0.15}]
    pd_box metal1 0.4 [expr {$vddtap - 0.2}] [expr {$width - 0.4}] [expr {$vddtap + 0.2}]
    pd_box metal3 0 0 $width 1.2
    pd_box metal3 0 [expr {$prow + 0.9}] $width [expr {$prow + 2.1}]
    set x [pd_geometry left]
    for {set k 0} {$k < $count} {incr k} {
        foreach y [list $vsstap $vddtap] {
            pd_box metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
            pd_via $x $y {via1 via2}
        }
        set x [expr {$x + [pd_geometry column]}]
    }
}

proc pd_ports {pads width height} {
    foreach pad $pads {
        lassign $pad net x y
        set at($net) [list [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]]
    }
    set at(vss) [list 0 0 $width 1.2]
    set at(vdd) [list 0 [expr {$height - 1.2}] $width $height]
    set index 1
    foreach net {op on clk_late cal track sel clr up dn lateup latedn vdd vss} {
        if {![info exists at($net)]} {error "pd: port $net has no pad"}
        box {*}[lmap value $at($net) {format %.3fum $value}]
        label $net c metal3
        port make $index
        incr index
    }
}

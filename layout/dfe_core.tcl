# enatrim dfe core: slicers, dacs, pds and mux of one dfe phase
#
# The +h1 half sits at the bottom: thdac, slicer and trimdac in a row, and its pd
# above the slicer and the trim dac. The -h1 half is the same cells flipped upside
# down at the top, so that each shared net meets its twin at one x. The mux sits in
# the routing channel between the halves, beside the slicers' outputs. Leaf cells
# use metal1 to metal3; this level runs metal4 vertically and metal5 horizontally.
# Output: the GDS named by DFE_CORE_GDS.

drc off
set here [file dirname [file normalize [info script]]]
foreach leaf {thdac slicer trimdac pd dfemux} {
    source [file join $here $leaf.tcl]
    draw_$leaf
}

# geometry, um
set gap 2.0
set wire 0.3
set cut 0.4
set pitch 0.8
set strap 1.2

proc um {value} {return [format "%.3fum" $value]}

proc core_paint {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# leaf size and pin centres in the leaf's own um
proc core_measure {cell} {
    global size pin
    load $cell
    select top cell
    set bounds [box values]
    if {[lindex $bounds 0] != 0 || [lindex $bounds 1] != 0} {
        error "$cell does not start at the origin: $bounds"
    }
    set size($cell) [lrange $bounds 2 3]
}

proc core_pin_local {cell port} {
    load $cell
    select top cell
    findlabel $port
    set b [box values]
    return [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] \
                 [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
}

# placed instances: name, cell, x, y, flipped
proc core_place {name cell x y flipped} {
    global placed size
    load dfe_core
    box [um $x] [um $y] [um $x] [um $y]
    if {$flipped} {getcell $cell v} else {getcell $cell}
    identify $name
    set placed($name) [list $cell $x $y $flipped]
}

proc core_pin {name port} {
    global placed size
    lassign $placed($name) cell x y flipped
    lassign [core_pin_local $cell $port] px py
    load dfe_core
    if {$flipped} {
        return [list [expr {$x + $px}] [expr {$y + [lindex $size($cell) 1] - $py}]]
    }
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

# wiring drawn so far, to refuse a short between two nets
set claims {riser {} run {}}
set clearance 0.65

# a riser claims an x over a span of y, a run a y over a span of x
proc core_claim {kind net at low high} {
    global claims clearance
    foreach claim [dict get $claims $kind] {
        lassign $claim other other_at other_low other_high
        if {$other ne $net && abs($other_at - $at) < $clearance
                && min($high, $other_high) > max($low, $other_low) - $clearance} {
            error "$kind of $net at $at, $low to $high meets $other at $other_at, $other_low to $other_high"
        }
    }
    dict lappend claims $kind [list $net $at $low $high]
}

# a net: one metal5 run at height y, and a metal4 riser with a via3 at each pin;
# the run may reach further left, to a spine
proc core_points {net y points {reach {}}} {
    global cut
    load dfe_core
    set h [expr {$cut / 2}]
    set xs [lmap point $points {lindex $point 0}]
    if {$reach ne {}} {
        lappend xs $reach
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - $h}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + $h}]
    core_claim run $net $y $left $right
    core_paint metal5 $left [expr {$y - $h}] $right [expr {$y + $h}]
    foreach point $points {
        lassign $point px py
        core_claim riser $net $px [expr {min($py, $y)}] [expr {max($py, $y)}]
        core_paint metal4 [expr {$px - $h}] [expr {min($py, $y) - $h}] [expr {$px + $h}] [expr {max($py, $y) + $h}]
        core_paint via3 [expr {$px - $h}] [expr {$py - $h}] [expr {$px + $h}] [expr {$py + $h}]
        core_paint via4 [expr {$px - $h}] [expr {$y - $h}] [expr {$px + $h}] [expr {$y + $h}]
    }
    if {$reach ne {}} {
        core_paint via4 [expr {$reach - $h}] [expr {$y - $h}] [expr {$reach + $h}] [expr {$y + $h}]
    }
    return $left
}

proc core_net {net y pins {reach {}}} {
    set points {}
    foreach {name port} $pins {
        lappend points [core_pin $name $port]
    }
    return [core_points $net $y $points $reach]
}

# a port on a metal4 pad over one leaf pin
proc core_port {label name port} {
    global cut
    lassign [core_pin $name $port] px py
    core_claim riser $label $px $py $py
    load dfe_core
    set h [expr {$cut / 2 + 0.1}]
    core_paint metal4 [expr {$px - $h}] [expr {$py - $h}] [expr {$px + $h}] [expr {$py + $h}]
    core_paint via3 [expr {$px - $cut / 2}] [expr {$py - $cut / 2}] [expr {$px + $cut / 2}] [expr {$py + $cut / 2}]
    box [um [expr {$px - $h}]] [um [expr {$py + $cut / 2}]] [um [expr {$px + $h}]] [um [expr {$py + $h}]]
    label $label c metal4
    port make
}

proc core_label {label layer x1 y1 x2 y2} {
    load dfe_core
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $label c $layer
    port make
}

# floorplan
foreach leaf {thdac slicer trimdac pd dfemux} {
    core_measure $leaf
}
lassign $size(pd) pd_width pd_height
lassign $size(dfemux) mux_width mux_height
set row 0.0
set x 0.0
foreach leaf {thdac slicer trimdac} {
    set column($leaf) $x
    set x [expr {$x + [lindex $size($leaf) 0] + $gap}]
    set row [expr {max($row, [lindex $size($leaf) 1])}]
}
set width [expr {$x - $gap}]

# the pd's op and on land between the slicer's inp, inn and on risers
set column(pd) [expr {$column(slicer) - 2.0}]
set supply_run [expr {$row + 1.0}]
set pd_y [expr {$row + 2 * $gap}]

# channel from the bottom: +h1 tracks, the mux under the shared tracks, -h1 tracks
set channel [expr {$pd_y + $pd_height + $gap}]
foreach net {opp onp sel} index {0 1 2} {
    set track($net) [expr {$channel + $index * $pitch}]
}
set mux_y [expr {$channel + 3 * $pitch + 0.6}]
set column(dfemux) [expr {$column(trimdac) - 5.5}]
foreach net {vss vdd inp inn clk_s clk_late nbias cal track clr} index {0 1 2 3 4 5 6 7 8 9} {
    set track($net) [expr {$mux_y + 2.0 + $index * $pitch}]
}
foreach net {selb onm opm} index {0 1 2} {
    set track($net) [expr {$mux_y + $mux_height + $pitch + $index * $pitch}]
}
set pd_m_y [expr {$track(opm) + $pitch + $gap}]
set top [expr {$pd_m_y + $pd_height + 2 * $gap + $row}]
set supply_run_m [expr {$top - $row - 1.0}]

load dfe_core
foreach leaf {thdac slicer trimdac} suffix {thdac slicer trim} {
    core_place x${suffix}p $leaf $column($leaf) 0.0 0
    core_place x${suffix}m $leaf $column($leaf) [expr {$top - [lindex $size($leaf) 1]}] 1
}
core_place xpdp pd $column(pd) $pd_y 0
core_place xpdm pd $column(pd) $pd_m_y 1
core_place xmux dfemux $column(dfemux) $mux_y 0

# slicer outputs to the pds and the mux, selects to the pds and the mux
core_net opp $track(opp) {xslicerp op xpdp op xmux ap}
core_net onp $track(onp) {xslicerp on xpdp on xmux an}
core_net opm $track(opm) {xslicerm op xpdm op xmux bp}
core_net onm $track(onm) {xslicerm on xpdm on xmux bn}
set start(sel) [core_net sel $track(sel) {xpdp sel xmux sel}]
set start(selb) [core_net selb $track(selb) {xpdm sel xmux selb}]

# shared nets
set start(inp) [core_net inp $track(inp) {xslicerp inp xslicerm inp}]
set start(inn) [core_net inn $track(inn) {xslicerp inn xslicerm inn}]
set start(clk_s) [core_net clk_s $track(clk_s) {xthdacp clk xslicerp clk xtrimp clk xthdacm clk xslicerm clk xtrimm clk}]
set start(clk_late) [core_net clk_late $track(clk_late) {xpdp clk_late xpdm clk_late}]
set start(nbias) [core_net nbias $track(nbias) {xthdacp nbias xtrimp nbias xthdacm nbias xtrimm nbias}]
foreach net {cal track clr} {
    set start($net) [core_net $net $track($net) [list xpdp $net xpdm $net]]
}

# dac outputs to the integrating nodes, in runs just off the slicer pins, the
# -h1 row being upside down
foreach half {p m} sense {1 -1} {
    set through [expr {$half eq "p" ? {outn outp} : {outp outn}}]
    foreach node {thp thn} source $through offset {-0.4 0.4} {
        set y [expr {[lindex [core_pin xslicer$half $node] 1] + $sense * $offset}]
        core_net th$node$half $y [list xslicer$half $node xthdac$half $source]
    }
    foreach node {trp trn} source {outp outn} offset {-0.4 0.4} {
        set y [expr {[lindex [core_pin xslicer$half $node] 1] + $sense * $offset}]
        core_net tr$node$half $y [list xslicer$half $node xtrim$half $source]
    }
}

# vdd risers on each leaf's strap, clear of its signal pins; the dacs' capacitors
# carry metal4 to their plates, so no riser lands over them
set signals(thdac) {code0 code1 code2 code3 code4 sign clk nbias outp outn}
set signals(slicer) {inp inn clk op on thp thn trp trn}
set signals(trimdac) {code0 code1 code2 code3 code4 code5 sign clk nbias outp outn}
set signals(pd) {op on clk_late cal track sel clr up dn lateup latedn}
set signals(dfemux) {ap an bp bn sel selb yp yn}
set riser_span(thdac) {31.5 79.0}
set riser_span(slicer) {1.0 20.0}
set riser_span(trimdac) {1.0 43.5}
set riser_span(pd) {1.0 86.8}
set riser_span(dfemux) {8.0 27.0}
foreach leaf {thdac slicer trimdac pd dfemux} {
    set taken [lmap port $signals($leaf) {lindex [core_pin_local $leaf $port] 0}]
    set clear {}
    lassign $riser_span($leaf) low high
    for {set x $low} {$x <= $high} {set x [expr {$x + 0.5}]} {
        if {[tcl::mathfunc::min {*}[lmap t $taken {expr {abs($t - $x)}}]] >= 1.0} {
            lappend clear $x
        }
    }
    if {[llength $clear] < 2} {
        error "no room for two supply risers on $leaf"
    }
    set supply_x($leaf) [list [lindex $clear 0] [lindex $clear end]]
}

proc core_strap {name port} {
    global placed size supply_x
    lassign $placed($name) leaf x y flipped
    lassign [core_pin_local $leaf $port] dummy sy
    if {$flipped} {
        set sy [expr {$y + [lindex $size($leaf) 1] - $sy}]
    } else {
        set sy [expr {$y + $sy}]
    }
    return [lmap rx $supply_x($leaf) {list [expr {$x + $rx}] $sy}]
}

# vdd: a run over each row, the pds and the mux on the channel's track, one spine at the left
set spine_vdd -1.0
set row_points {}
foreach name {xthdacp xslicerp xtrimp} {
    lappend row_points {*}[core_strap $name vdd]
}
core_points vdd $supply_run $row_points $spine_vdd
set row_points {}
foreach name {xthdacm xslicerm xtrimm} {
    lappend row_points {*}[core_strap $name vdd]
}
core_points vdd $supply_run_m $row_points $spine_vdd
set channel_points {}
foreach name {xpdp xpdm xmux} {
    lappend channel_points {*}[core_strap $name vdd]
}
set start(vdd) [core_points vdd $track(vdd) $channel_points $spine_vdd]
core_claim riser vdd $spine_vdd $supply_run $supply_run_m
core_paint metal4 [expr {$spine_vdd - 0.2}] [expr {$supply_run - 0.2}] [expr {$spine_vdd + 0.2}] [expr {$supply_run_m + 0.2}]

# vss: metal3 bars on the row and pd straps, the mux on the channel's track, one spine further left
set spine_vss -2.4
core_claim riser vss $spine_vss 0.0 $top
core_paint metal4 -3.0 0.0 -1.8 $top
foreach bar [list [list 0.0 $width] \
                  [list [expr {$top - $strap}] $width] \
                  [list $pd_y [expr {$column(pd) + 1.0}]] \
                  [list [expr {$pd_m_y + $pd_height - $strap}] [expr {$column(pd) + 1.0}]]] {
    lassign $bar low right
    core_paint metal3 -3.0 $low $right [expr {$low + $strap}]
    core_paint via3 -2.8 [expr {$low + 0.4}] -2.2 [expr {$low + 0.8}]
}
core_points vss $track(vss) [core_strap xmux vss] $spine_vss

# ports
foreach net {inp inn clk_s clk_late nbias cal track clr sel selb vdd} {
    core_label $net metal5 $start($net) [expr {$track($net) - 0.2}] [expr {$start($net) + 0.4}] [expr {$track($net) + 0.2}]
}
core_label vss metal3 -3.0 0.0 -1.0 $strap
foreach half {p m} {
    foreach bit {0 1 2 3 4} {
        core_port th$half$bit xthdac$half code$bit
    }
    core_port ths$half xthdac$half sign
    foreach bit {0 1 2 3 4 5} {
        core_port tr$half$bit xtrim$half code$bit
    }
    core_port trs$half xtrim$half sign
    foreach flag {up dn lateup latedn} {
        core_port $flag$half xpd$half $flag
    }
}
core_port yp xmux yp
core_port yn xmux yn

load dfe_core
save dfe_core
gds write $env(DFE_CORE_GDS)
quit -noprompt

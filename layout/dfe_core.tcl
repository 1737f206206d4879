# enatrim dfe core: slicers, dacs, pds and mux of one dfe phase
#
# The +h1 row (thdac, slicer, trimdac, pd, then the mux) sits at the bottom; the -h1
# row is the same cells flipped upside down above a routing channel, so that every
# cell faces the channel with its vdd strap and every shared net meets its twin at
# one x. Leaf cells use metal1 to metal3; this level runs metal4 vertically and
# metal5 horizontally. Output: the GDS named by DFE_CORE_GDS.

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

# a net: one metal5 run at height y, a metal4 riser and a via3 at each pin
proc core_net {y pins} {
    set points {}
    foreach {name port} $pins {
        lappend points [core_pin $name $port]
    }
    return [core_points $y $points]
}

proc core_points {y points} {
    global cut
    load dfe_core
    set xs [lmap point $points {lindex $point 0}]
    set h [expr {$cut / 2}]
    core_paint metal5 [expr {[tcl::mathfunc::min {*}$xs] - $h}] [expr {$y - $h}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $h}] [expr {$y + $h}]
    set left [expr {[tcl::mathfunc::min {*}$xs] - $h}]
    foreach point $points {
        lassign $point px py
        core_paint metal4 [expr {$px - $h}] [expr {min($py, $y) - $h}] [expr {$px + $h}] [expr {max($py, $y) + $h}]
        core_paint via3 [expr {$px - $h}] [expr {$py - $h}] [expr {$px + $h}] [expr {$py + $h}]
        core_paint via4 [expr {$px - $h}] [expr {$y - $h}] [expr {$px + $h}] [expr {$y + $h}]
    }
    return $left
}

# a port on a metal4 pad over one leaf pin
proc core_port {label name port} {
    global cut
    lassign [core_pin $name $port] px py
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
set row 0.0
foreach leaf {thdac slicer trimdac pd dfemux} {
    set row [expr {max($row, [lindex $size($leaf) 1])}]
}
set x 0.0
foreach leaf {thdac slicer trimdac pd} {
    set column($leaf) $x
    set x [expr {$x + [lindex $size($leaf) 0] + $gap}]
}
set column(dfemux) $x
set width [expr {$x + [lindex $size(dfemux) 0]}]

# channel tracks from the bottom: +h1 nets, shared nets, -h1 nets
set tracks {opp onp sel vdd inp inn clk_s clk_late nbias cal track clr selb opm onm}
set channel [expr {$row + $gap + $pitch}]
foreach net $tracks {
    set track($net) [expr {$channel + [lsearch $tracks $net] * $pitch}]
}
set top [expr {$track([lindex $tracks end]) + $pitch + $gap + $row}]

load dfe_core
foreach leaf {thdac slicer trimdac pd} suffix {thdac slicer trim pd} {
    core_place x${suffix}p $leaf $column($leaf) 0.0 0
    core_place x${suffix}m $leaf $column($leaf) [expr {$top - [lindex $size($leaf) 1]}] 1
}
core_place xmux dfemux $column(dfemux) 0.0 0

# shared nets
set start(inp) [core_net $track(inp) {xslicerp inp xslicerm inp}]
set start(inn) [core_net $track(inn) {xslicerp inn xslicerm inn}]
set start(clk_s) [core_net $track(clk_s) {xthdacp clk xslicerp clk xtrimp clk xthdacm clk xslicerm clk xtrimm clk}]
set start(clk_late) [core_net $track(clk_late) {xpdp clk_late xpdm clk_late}]
set start(nbias) [core_net $track(nbias) {xthdacp nbias xtrimp nbias xthdacm nbias xtrimm nbias}]
foreach net {cal track clr} {
    set start($net) [core_net $track($net) [list xpdp $net xpdm $net]]
}

# slicer outputs to the pds and the mux, selects to the pds and the mux
core_net $track(opp) {xslicerp op xpdp op xmux ap}
core_net $track(onp) {xslicerp on xpdp on xmux an}
core_net $track(opm) {xslicerm op xpdm op xmux bp}
core_net $track(onm) {xslicerm on xpdm on xmux bn}
set start(sel) [core_net $track(sel) {xpdp sel xmux sel}]
set start(selb) [core_net $track(selb) {xpdm sel xmux selb}]

# dac outputs to the integrating nodes, in runs just off the slicer pins, the
# -h1 row being upside down
foreach half {p m} sense {1 -1} {
    set through [expr {$half eq "p" ? {outn outp} : {outp outn}}]
    foreach node {thp thn} source $through offset {-0.4 0.4} {
        set y [expr {[lindex [core_pin xslicer$half $node] 1] + $sense * $offset}]
        core_net $y [list xslicer$half $node xthdac$half $source]
    }
    foreach node {trp trn} source {outp outn} offset {-0.4 0.4} {
        set y [expr {[lindex [core_pin xslicer$half $node] 1] + $sense * $offset}]
        core_net $y [list xslicer$half $node xtrim$half $source]
    }
}

# supplies: vdd straps up to the vdd track, clear of every signal riser of the leaf
set signals(thdac) {code0 code1 code2 code3 code4 sign clk nbias outp outn}
set signals(slicer) {inp inn clk op on thp thn trp trn}
set signals(trimdac) {code0 code1 code2 code3 code4 code5 sign clk nbias outp outn}
set signals(pd) {op on clk_late cal track sel clr up dn lateup latedn}
set signals(dfemux) {ap an bp bn sel selb yp yn}
# the dacs' capacitors carry metal4 to their plates, so no riser lands over them
set riser_span(thdac) {31.5 79.0}
set riser_span(slicer) {1.0 20.0}
set riser_span(trimdac) {1.0 43.5}
set riser_span(pd) {1.0 100.0}
set riser_span(dfemux) {1.0 32.0}
foreach leaf {thdac slicer trimdac pd dfemux} {
    set taken [lmap port $signals($leaf) {lindex [core_pin_local $leaf $port] 0}]
    lassign [core_pin_local $leaf vdd] dummy strap_y
    set clear {}
    lassign $riser_span($leaf) low high
    set high [expr {min($high, [lindex $size($leaf) 0] - 1.0)}]
    for {set x $low} {$x <= $high} {set x [expr {$x + 0.5}]} {
        if {[tcl::mathfunc::min {*}[lmap t $taken {expr {abs($t - $x)}}]] >= 1.0} {
            lappend clear $x
        }
    }
    if {[llength $clear] < 2} {
        error "no room for two vdd risers on $leaf"
    }
    set risers($leaf) [list [lindex $clear 0] [lindex $clear end]]
    set strap_height($leaf) $strap_y
}
set points {}
foreach name {xthdacp xslicerp xtrimp xpdp xmux xthdacm xslicerm xtrimm xpdm} {
    lassign $placed($name) leaf x y flipped
    set sy [expr {$flipped ? $y + [lindex $size($leaf) 1] - $strap_height($leaf) : $y + $strap_height($leaf)}]
    foreach rx $risers($leaf) {
        lappend points [list [expr {$x + $rx}] $sy]
    }
}
set start(vdd) [core_points $track(vdd) $points]

# vss straps joined by metal3 bars and a metal4 spine at the left
core_paint metal3 -3.0 0.0 $width $strap
core_paint metal3 -3.0 [expr {$top - $strap}] [expr {$column(pd) + [lindex $size(pd) 0]}] $top
core_paint metal4 -3.0 0.0 [expr {-3.0 + $strap}] $top
core_paint via3 -2.8 0.4 -2.2 0.8
core_paint via3 -2.8 [expr {$top - 0.8}] -2.2 [expr {$top - 0.4}]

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

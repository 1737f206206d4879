proc trimdac_rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc trimdac_via1 {x y} {
    trimdac_rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    trimdac_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    trimdac_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc trimdac_via2 {x y} {
    trimdac_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    trimdac_rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    trimdac_rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc trimdac_h1 {x1 x2 y} {
    trimdac_rect metal1 [expr {min($x1, $x2) - 0.08}] [expr {$y - 0.08}] [expr {max($x1, $x2) + 0.08}] [expr {$y + 0.08}]
}

proc trimdac_v1 {x y1 y2} {
    trimdac_rect metal1 [expr {$x - 0.08}] [expr {min($y1, $y2) - 0.08}] [expr {$x + 0.08}] [expr {max($y1, $y2) + 0.08}]
}

proc trimdac_h2 {x1 x2 y} {
    trimdac_rect metal2 [expr {min($x1, $x2) - 0.1}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.1}] [expr {$y + 0.1}]
}

proc trimdac_v2 {x y1 y2} {
    trimdac_rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.1}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.1}]
}

# stacked via1 and via2, metal2 grown to its minimum area
proc trimdac_stack {x y} {
    trimdac_via1 $x $y
    trimdac_via2 $x $y
    trimdac_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.26}] [expr {$x + 0.15}] [expr {$y + 0.26}]
}

proc trimdac_pcon {x y} {
    trimdac_rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    trimdac_rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    trimdac_rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# diffusion contact, metal1 capped along y
proc trimdac_dcon {type x y {half 0.08}} {
    trimdac_rect metal1 [expr {$x - $half}] [expr {$y - 0.13}] [expr {$x + $half}] [expr {$y + 0.13}]
    trimdac_rect $type [expr {$x - $half}] [expr {$y - 0.08}] [expr {$x + $half}] [expr {$y + 0.08}]
}

proc trimdac_port {name index layer x1 y1 x2 y2} {
    trimdac_rect $layer $x1 $y1 $x2 $y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

# unit slice
proc trimdac_unit {x y} {
    set c [expr {$x + 0.65}]
    trimdac_rect ndiff [expr {$x + 0.15}] $y [expr {$x + 1.15}] [expr {$y + 1.68}]
    trimdac_rect ndc [expr {$x + 0.22}] [expr {$y + 0.07}] [expr {$x + 1.08}] [expr {$y + 0.23}]
    trimdac_rect ndc [expr {$x + 0.22}] [expr {$y + 1.45}] [expr {$x + 1.08}] [expr {$y + 1.61}]
    trimdac_rect ndiff [expr {$c - 0.075}] [expr {$y + 1.68}] [expr {$c + 0.075}] [expr {$y + 1.95}]
    foreach {y1 cy} {1.95 2.10 2.46 2.61 3.03 3.18 3.60 3.75} {
        trimdac_rect ndiff [expr {$c - 0.15}] [expr {$y + $y1}] [expr {$c + 0.15}] [expr {$y + $y1 + 0.30}]
        trimdac_rect ndc [expr {$c - 0.08}] [expr {$y + $cy - 0.08}] [expr {$c + 0.08}] [expr {$y + $cy + 0.08}]
    }
    trimdac_rect ndiff [expr {$c - 0.075}] [expr {$y + 2.76}] [expr {$c + 0.075}] [expr {$y + 3.60}]
}

# keeper
proc trimdac_keep {x y} {
    trimdac_rect ndiff [expr {$x + 0.15}] $y [expr {$x + 1.15}] [expr {$y + 1.68}]
    trimdac_rect ndc [expr {$x + 0.22}] [expr {$y + 0.07}] [expr {$x + 1.08}] [expr {$y + 0.23}]
    trimdac_rect ndc [expr {$x + 0.22}] [expr {$y + 1.45}] [expr {$x + 1.08}] [expr {$y + 1.61}]
}

# bit group with its gate contacts at the head
proc trimdac_group {x y count} {
    set end [expr {$x + 2.1 + 1.3 * $count}]
    foreach {offset track} {0.35 1.75 1.05 2.83 1.75 3.40} {
        set v [expr {$x + $offset}]
        trimdac_rect poly [expr {$v - 0.065}] [expr {$y + $track}] $end [expr {$y + $track + 0.13}]
        trimdac_rect poly [expr {$v - 0.065}] [expr {$y + $track}] [expr {$v + 0.065}] [expr {$y + 4.75}]
        trimdac_pcon $v [expr {$y + 4.75}]
        trimdac_stack $v [expr {$y + 4.75}]
    }
    for {set k 0} {$k < $count} {incr k} {
        trimdac_unit [expr {$x + 2.1 + 1.3 * $k}] $y
    }

    # d and d' rails joined at the first slice
    set start [expr {$x + 2.1}]
    trimdac_rect metal1 [expr {$start + 0.2}] [expr {$y + 1.40}] [expr {$end - 0.2}] [expr {$y + 1.66}]
    trimdac_rect metal1 [expr {$start + 0.2}] [expr {$y + 3.05}] [expr {$end - 0.2}] [expr {$y + 3.31}]
    set c [expr {$start + 0.65}]
    trimdac_via1 $c [expr {$y + 1.53}]
    trimdac_via1 $c [expr {$y + 3.18}]
    trimdac_rect metal2 [expr {$c - 0.1}] [expr {$y + 1.53}] [expr {$c + 0.1}] [expr {$y + 3.18}]
    return $end
}

# tier rails and nbias band
# the upper vdd rail carries no current. it mirrors the supply rail under sump so that sumn sees the same wiring
proc trimdac_tier_rails {x1 x2 y} {
    trimdac_rect poly $x1 [expr {$y + 0.34}] $x2 [expr {$y + 1.34}]
    foreach {y1 y2} {0.02 0.28 1.97 2.23 2.48 2.74 3.62 3.88 4.13 4.39} {
        trimdac_rect metal1 $x1 [expr {$y + $y1}] $x2 [expr {$y + $y2}]
    }
}

# code latch, with the enable gates unless sign
proc trimdac_logic {x y sign} {
    set xn [expr {$x + 0.5}]
    set xp [expr {$x + 2.1}]
    set laneL [expr {$x + 0.95}]
    set laneR [expr {$x + 1.65}]
    set left [expr {$x - 0.2}]
    set right [expr {$x + 2.8}]
    for {set k 0} {$k <= 10} {incr k} {set cy($k) [expr {$y + 0.9 * $k}]}
    foreach k {0 1 2 3 5 6 8 9} {set gy($k) [expr {$cy($k) + 0.45}]}

    # diffusions
    if {!$sign} {
        trimdac_rect ndiff [expr {$xn - 0.075}] [expr {$cy(0) - 0.15}] [expr {$xn + 0.075}] [expr {$cy(4) + 0.15}]
        foreach k {0 1 2 3 4} {
            trimdac_rect ndiff [expr {$xn - 0.15}] [expr {$cy($k) - 0.15}] [expr {$xn + 0.15}] [expr {$cy($k) + 0.15}]
            trimdac_dcon ndc $xn $cy($k)
        }
        trimdac_rect pdiff [expr {$xp - 0.15}] [expr {$cy(0) - 0.15}] [expr {$xp + 0.15}] [expr {$cy(4) + 0.15}]
        foreach k {0 2 4} {trimdac_dcon pdc $xp $cy($k)}
    }
    trimdac_rect ndiff [expr {$xn - 0.15}] [expr {$cy(5) - 0.15}] [expr {$xn + 0.15}] [expr {$cy(7) + 0.15}]
    trimdac_rect ndiff [expr {$xn - 0.15}] [expr {$cy(8) - 0.15}] [expr {$xn + 0.15}] [expr {$cy(10) + 0.15}]
    trimdac_rect pdiff [expr {$xp - 0.15}] [expr {$cy(5) - 0.15}] [expr {$xp + 0.15}] [expr {$cy(10) + 0.15}]
    foreach k {5 6 7 8 9 10} {
        trimdac_dcon ndc $xn $cy($k)
        trimdac_dcon pdc $xp $cy($k)
    }
    # the well is kept wider than 2.28 um so that its buried layer reads back as a well
    trimdac_rect nwell [expr {$x + 0.97}] [expr {$y - 0.46}] [expr {$x + 3.45}] [expr {$cy(10) + 0.46}]

    # taps under the supply verticals, clear of the through gates
    foreach {y1 y2} [list [expr {$y + 0.80}] [expr {$y + 2.80}] [expr {$y + 3.50}] [expr {$y + 5.30}]] {
        trimdac_rect ptap [expr {$x - 0.35}] $y1 [expr {$x - 0.05}] $y2
        trimdac_rect ptapc [expr {$left - 0.08}] [expr {$y1 + 0.07}] [expr {$left + 0.08}] [expr {$y2 - 0.07}]
    }
    trimdac_rect ntap [expr {$x + 2.65}] [expr {$y + 3.60}] [expr {$x + 2.95}] [expr {$y + 7.20}]
    trimdac_rect ntapc [expr {$right - 0.08}] [expr {$y + 3.67}] [expr {$right + 0.08}] [expr {$y + 7.13}]

    # through gates
    foreach k {0 3 8 9} {
        trimdac_rect poly [expr {$x - 0.75}] [expr {$gy($k) - 0.065}] [expr {$x + 3.45}] [expr {$gy($k) + 0.065}]
        trimdac_pcon [expr {$x - 0.75}] $gy($k)
        trimdac_pcon [expr {$x + 3.45}] $gy($k)
    }

    # local gates
    set locals {5 6}
    if {!$sign} {set locals {1 2 5 6}}
    foreach k $locals {
        trimdac_rect poly [expr {$x + 0.17}] [expr {$gy($k) - 0.065}] [expr {$x + 2.43}] [expr {$gy($k) + 0.065}]
    }
    trimdac_pcon $laneL $gy(5)
    trimdac_pcon $laneR $gy(6)

    # supplies
    trimdac_v1 $left [expr {$y - 0.92}] $cy(6)
    trimdac_v1 $right $cy(2) [expr {$y + 9.67}]
    trimdac_h1 $left $xn $cy(6)
    trimdac_h1 $xp $right $cy(6)

    # inverters and pass gates
    trimdac_h1 $xn $xp $cy(5)
    trimdac_h1 $left $xp $cy(7)
    trimdac_v1 $xp $cy(7) $cy(8)
    trimdac_v1 $left $cy(7) $cy(10)
    trimdac_h1 $left $xn $cy(10)
    trimdac_h1 $xn $xp $cy(9)
    trimdac_v1 $laneR $cy(5) $gy(6)
    trimdac_via1 $laneL $gy(5)
    trimdac_via1 $laneL $cy(9)
    trimdac_v2 $laneL $gy(5) $cy(9)

    # code input crosses from the pmos end to the nmos end
    trimdac_h1 $laneR $xp $cy(10)
    trimdac_h1 $xn $laneR $cy(8)
    trimdac_via1 $laneR $cy(10)
    trimdac_via1 $laneR $cy(8)
    trimdac_v2 $laneR $cy(8) $cy(10)
    trimdac_via2 $laneR $cy(9)

    if {$sign} {
        # sign outputs drive the through gates 0 and 3
        trimdac_pcon $laneR $gy(3)
        trimdac_v1 $laneR $gy(3) $cy(5)
        trimdac_pcon $laneL $gy(0)
        trimdac_via1 $laneL $gy(0)
        trimdac_via1 [expr {$x + 0.25}] $cy(7)
        trimdac_rect metal1 [expr {$x + 0.1}] [expr {$cy(7) - 0.15}] [expr {$xn + 0.08}] [expr {$cy(7) + 0.15}]
        trimdac_v2 [expr {$x + 0.25}] $gy(0) $cy(7)
        trimdac_h2 [expr {$x + 0.25}] $laneL $gy(0)
        return
    }

    # enable gates
    foreach k {0 2 4} {trimdac_h1 $left $xn $cy($k)}
    trimdac_h1 $xp $right $cy(2)
    trimdac_h1 $laneL $xp $cy(0)
    trimdac_h1 $xn $laneL $cy(1)
    trimdac_v1 $laneL $cy(0) $cy(1)
    trimdac_h1 $xn $laneR $cy(3)
    trimdac_h1 $laneR $xp $cy(4)
    trimdac_v1 $laneR $cy(3) $cy(4)

    # code_b to the enable gates and down to the head
    trimdac_pcon $laneL $gy(1)
    trimdac_pcon $laneL $gy(2)
    trimdac_v1 $laneL $gy(1) $gy(2)
    set drop [expr {$x + 2.25}]
    trimdac_via1 $drop $cy(5)
    trimdac_via1 $laneL $gy(2)
    trimdac_v2 $drop $gy(2) $cy(5)
    trimdac_h2 [expr {$x + 0.25}] $drop $gy(2)
    trimdac_via2 [expr {$x + 0.25}] $gy(2)

    # enable outputs down to the head
    trimdac_stack $laneL [expr {($cy(0) + $cy(1)) / 2.0}]
    trimdac_stack $laneR [expr {($cy(3) + $cy(4)) / 2.0}]
}

proc trimdac_inverter {x y} {
    set cy9 [expr {$y + 8.1}]
    set cy10 [expr {$y + 9.0}]
    set g9 [expr {$y + 8.55}]
    set g8 [expr {$y + 7.65}]
    trimdac_rect ndiff [expr {$x + 0.25}] [expr {$cy9 - 0.15}] [expr {$x + 0.75}] [expr {$cy10 + 0.15}]
    trimdac_rect pdiff [expr {$x + 1.6}] [expr {$cy9 - 0.15}] [expr {$x + 2.6}] [expr {$cy10 + 0.15}]
    trimdac_rect nwell [expr {$x + 1.06}] [expr {$y + 3.76}] [expr {$x + 3.4}] [expr {$cy10 + 0.46}]
    trimdac_rect ntap [expr {$x + 2.0}] [expr {$y + 4.0}] [expr {$x + 2.3}] [expr {$y + 7.0}]
    trimdac_rect ntapc [expr {$x + 2.07}] [expr {$y + 4.07}] [expr {$x + 2.23}] [expr {$y + 6.93}]
    trimdac_v1 [expr {$x + 2.15}] [expr {$y + 4.07}] [expr {$y + 6.93}]
    trimdac_via1 [expr {$x + 2.15}] [expr {$y + 6.5}]
    trimdac_via1 [expr {$x + 2.15}] [expr {$y + 9.75}]
    trimdac_v2 [expr {$x + 2.15}] [expr {$y + 6.5}] [expr {$y + 9.75}]
    foreach cy [list $cy9 $cy10] {
        trimdac_dcon ndc [expr {$x + 0.5}] $cy 0.1
        trimdac_dcon pdc [expr {$x + 2.1}] $cy 0.35
    }
    foreach gy [list [expr {$y + 0.45}] [expr {$y + 3.15}] $g8 $g9] {
        trimdac_rect poly [expr {$x - 0.75}] [expr {$gy - 0.065}] [expr {$x + 3.45}] [expr {$gy + 0.065}]
        trimdac_pcon [expr {$x - 0.75}] $gy
        trimdac_pcon [expr {$x + 3.45}] $gy
    }
    trimdac_h1 [expr {$x + 0.5}] [expr {$x + 2.1}] $cy9
    trimdac_pcon [expr {$x + 0.95}] $g8
    trimdac_v1 [expr {$x + 0.95}] $g8 $cy9
    trimdac_h1 [expr {$x - 0.2}] [expr {$x + 0.5}] $cy10
    trimdac_v1 [expr {$x - 0.2}] [expr {$y - 0.92}] $cy10
    trimdac_v1 [expr {$x + 2.1}] $cy10 [expr {$y + 9.67}]
}

proc draw_trimdac {} {
    set oldsnap [snap]
    load trimdac
    snap internal

    # start from an empty cell even if an older trimdac.mag was read
    box values -1000000 -1000000 1000000 1000000
    select area
    delete
    box values 0 0 0 0

    set x0 6.5
    set ya 0.3
    set yb 5.4
    set yc 10.5
    set ylog 16.8
    set height 28.0

    # bit groups, each head in its latch block's slot
    # bit 5 is split over the lower and middle tiers, with both heads in slot 0
    array set slot {5 0 0 1 4 2 3 5 2 6 1 7}
    foreach ty [list $ya $yb $yc] {set end($ty) 0}
    foreach {bit ty count} [list 5 $ya 16 5 $yb 16 3 $ya 8 2 $yb 4 0 $yc 1 4 $yc 16 1 $yc 2] {
        set head($bit) [expr {$x0 + 4.7 * $slot($bit)}]
        set end($ty) [expr {max($end($ty), [trimdac_group $head($bit) $ty $count])}]
    }
    set enda $end($ya)
    set endb $end($yb)
    set endc $end($yc)

    # both halves of bit 5 share d5
    trimdac_v2 [expr {$x0 + 2.75}] [expr {$ya + 3.18}] [expr {$yb + 1.53}]

    # keepers after the upper half of bit 5
    set xk [expr {$x0 + 2.1 + 1.3 * 16}]
    for {set k 0} {$k < 4} {incr k} {trimdac_keep [expr {$xk + 1.3 * $k}] $yb}
    trimdac_rect metal1 [expr {$xk + 0.2}] [expr {$yb + 1.40}] [expr {$xk + 2.4}] [expr {$yb + 1.66}]
    trimdac_rect metal1 [expr {$xk + 2.8}] [expr {$yb + 1.40}] [expr {$xk + 5.0}] [expr {$yb + 1.66}]
    trimdac_via1 [expr {$xk + 1.3}] [expr {$yb + 1.53}]
    trimdac_via1 [expr {$xk + 1.3}] [expr {$yb + 2.61}]
    trimdac_v2 [expr {$xk + 1.3}] [expr {$yb + 1.53}] [expr {$yb + 2.61}]
    trimdac_via1 [expr {$xk + 3.9}] [expr {$yb + 1.53}]
    trimdac_via1 [expr {$xk + 3.9}] [expr {$yb + 3.75}]
    trimdac_v2 [expr {$xk + 3.9}] [expr {$yb + 1.53}] [expr {$yb + 3.75}]

    # rails, nbias contacts and supply spines
    set xr [expr {max($enda, $endb, $endc) + 0.4}]
    set xnb [expr {$xr + 0.3}]
    set xvss [expr {$xr + 1.0}]
    set xvdd [expr {$xr + 1.7}]
    foreach {ty tend} [list $ya $enda $yb $endb $yc $endc] {
        trimdac_tier_rails [expr {$x0 - 0.2}] $tend $ty
        trimdac_rect poly $tend [expr {$ty + 0.34}] [expr {$xnb + 0.2}] [expr {$ty + 1.34}]
        trimdac_rect metal1 $tend [expr {$ty + 0.02}] [expr {$xvss + 0.15}] [expr {$ty + 0.28}]
        trimdac_rect metal1 $tend [expr {$ty + 1.97}] [expr {$xvdd + 0.15}] [expr {$ty + 2.23}]
        trimdac_rect metal1 $tend [expr {$ty + 4.13}] [expr {$xvdd + 0.15}] [expr {$ty + 4.39}]
        trimdac_via1 $xvdd [expr {$ty + 4.26}]
        trimdac_rect metal1 [expr {$x0 - 1.6}] [expr {$ty + 3.62}] $x0 [expr {$ty + 3.88}]
        trimdac_rect metal1 [expr {$x0 - 1.0}] [expr {$ty + 2.48}] $x0 [expr {$ty + 2.74}]
        trimdac_rect poly [expr {$xnb - 0.15}] [expr {$ty + 1.0}] [expr {$xnb + 0.15}] [expr {$ty + 1.75}]
        trimdac_pcon $xnb [expr {$ty + 1.6}]
        trimdac_stack $xnb [expr {$ty + 1.6}]
        trimdac_via1 $xvss [expr {$ty + 0.15}]
        trimdac_via1 $xvdd [expr {$ty + 2.10}]
        trimdac_via1 [expr {$x0 - 0.85}] [expr {$ty + 2.61}]
        trimdac_via1 [expr {$x0 - 1.45}] [expr {$ty + 3.75}]
    }
    trimdac_v2 [expr {$x0 - 0.85}] [expr {$ya + 2.61}] [expr {$yc + 2.61}]
    trimdac_v2 [expr {$x0 - 1.45}] [expr {$ya + 3.75}] [expr {$yc + 3.75}]

    # a vdd line beside sump as long as the vdd drop beside sumn
    trimdac_rect metal1 [expr {$x0 - 0.4}] [expr {$yb + 1.97}] $x0 [expr {$yb + 2.23}]
    trimdac_via1 [expr {$x0 - 0.25}] [expr {$yb + 2.10}]
    trimdac_v2 [expr {$x0 - 0.25}] [expr {$yc + 2.61 - 8.05}] [expr {$yc + 2.61}]

    # latch blocks above their heads
    set vssy [expr {$ylog - 1.0}]
    set vddy [expr {$ylog + 9.6}]
    set xlogic [list $head(5) 0 $head(0) 0 $head(4) 0 [expr {$x0 + 4.7 * 3}] 1 \
                    [expr {$x0 + 4.7 * 4}] inv $head(3) 0 $head(2) 0 $head(1) 0]
    set origins {}
    foreach {hx kind} $xlogic {
        set bx [expr {$hx + 0.1}]
        lappend origins $bx
        if {$kind eq "inv"} {
            trimdac_inverter $bx $ylog
        } else {
            trimdac_logic $bx $ylog $kind
        }
    }
    for {set k 0} {$k < [llength $origins] - 1} {incr k} {
        set a [expr {[lindex $origins $k] + 3.45}]
        set b [expr {[lindex $origins [expr {$k + 1}]] - 0.75}]
        foreach g {0.45 3.15 7.65 8.55} {
            set gy [expr {$ylog + $g}]
            trimdac_rect metal1 $a [expr {$gy - 0.15}] $b [expr {$gy + 0.15}]
        }
    }
    set first [lindex $origins 0]
    trimdac_rect metal1 [expr {$x0 - 0.6}] [expr {$vssy}] [expr {$xvss + 0.15}] [expr {$vssy + 0.3}]
    trimdac_rect metal1 [expr {$x0 - 2.2}] [expr {$vddy}] [expr {$xvdd + 0.15}] [expr {$vddy + 0.3}]
    trimdac_via1 $xvss [expr {$vssy + 0.15}]
    trimdac_via1 $xvdd [expr {$vddy + 0.15}]

    # code_b, enp and enn up from the heads
    foreach bit {5 4 3 2 1 0} {
        set hx $head($bit)
        set hy [expr {$bit in {5 3} ? $ya : ($bit == 2 ? $yb : $yc)}]
        foreach {offset top} [list 0.35 [expr {$ylog + 2.25}] 1.05 [expr {$ylog + 0.45}] 1.75 [expr {$ylog + 3.15}]] {
            set v [expr {$hx + $offset}]
            trimdac_rect metal3 [expr {$v - 0.1}] [expr {$hy + 4.75}] [expr {$v + 0.1}] $top
        }
    }

    # clock and dump switches of the summing nodes
    set xm [expr {$x0 - 4.0}]
    set ym 6.2
    trimdac_rect ndiff [expr {$xm - 1.0}] [expr {$ym - 1.35}] [expr {$xm + 1.0}] [expr {$ym + 1.35}]
    foreach dy {-1.2 -0.6 0 0.6 1.2} {trimdac_dcon ndc $xm [expr {$ym + $dy}] 0.85}
    set xclk [expr {$xm + 1.45}]
    set xclkb [expr {$xm - 1.45}]
    foreach dy {-0.9 0.9} {
        trimdac_rect poly [expr {$xm - 1.18}] [expr {$ym + $dy - 0.065}] [expr {$xclk + 0.065}] [expr {$ym + $dy + 0.065}]
    }
    foreach dy {-0.3 0.3} {
        trimdac_rect poly [expr {$xclkb - 0.065}] [expr {$ym + $dy - 0.065}] [expr {$xm + 1.18}] [expr {$ym + $dy + 0.065}]
    }
    trimdac_rect poly [expr {$xclk - 0.065}] [expr {$ym - 1.65}] [expr {$xclk + 0.065}] [expr {$ym + 0.965}]
    trimdac_rect poly [expr {$xclkb - 0.065}] [expr {$ym - 0.365}] [expr {$xclkb + 0.065}] [expr {$ym + 0.365}]
    trimdac_pcon $xclk [expr {$ym - 1.65}]
    trimdac_rect poly [expr {$xclkb - 0.15}] [expr {$ym - 0.365}] [expr {$xclkb + 0.15}] [expr {$ym + 0.365}]
    trimdac_pcon $xclkb $ym
    trimdac_rect metal1 $xm [expr {$ym - 0.68}] [expr {$x0 - 0.85}] [expr {$ym - 0.52}]
    trimdac_rect metal1 $xm [expr {$ym + 0.52}] [expr {$x0 - 1.45}] [expr {$ym + 0.68}]
    trimdac_rect metal1 $xm [expr {$ym - 0.08}] [expr {$x0 - 2.05}] [expr {$ym + 0.08}]
    trimdac_via1 [expr {$x0 - 0.85}] [expr {$ym - 0.6}]
    trimdac_via1 [expr {$x0 - 1.45}] [expr {$ym + 0.6}]
    trimdac_via1 [expr {$x0 - 2.05}] $ym
    trimdac_via1 [expr {$x0 - 2.05}] [expr {$vddy + 0.15}]
    trimdac_v2 [expr {$x0 - 2.05}] $ym [expr {$vddy + 0.15}]

    # clock lines from the logic row
    set g8 [expr {$ylog + 7.65}]
    set g9 [expr {$ylog + 8.55}]
    trimdac_rect metal1 $xclkb [expr {$g8 - 0.15}] [expr {$first - 0.75}] [expr {$g8 + 0.15}]
    trimdac_rect metal1 $xclk [expr {$g9 - 0.15}] [expr {$first - 0.75}] [expr {$g9 + 0.15}]
    trimdac_via1 $xclkb $g8
    trimdac_via1 $xclkb $ym
    # clkb runs on past outp as far as it runs past outn, so both outputs couple to it alike
    trimdac_rect metal2 [expr {$xclkb - 0.1}] [expr {$ym - 1.45}] [expr {$xclkb + 0.1}] $g8
    trimdac_via1 $xclk $g9
    trimdac_via1 $xclk [expr {$ym - 1.65}]
    trimdac_rect metal2 [expr {$xclk - 0.1}] [expr {$ym - 1.65}] [expr {$xclk + 0.1}] $g9

    # outputs to the left edge
    set xo [expr {$x0 - 6.1}]
    trimdac_rect metal1 $xo [expr {$ym - 1.28}] $xm [expr {$ym - 1.12}]
    trimdac_rect metal1 $xo [expr {$ym + 1.12}] $xm [expr {$ym + 1.28}]
    foreach dy {-1.2 1.2} {
        trimdac_stack $xo [expr {$ym + $dy}]
    }

    # MIM capacitor at the right end
    set xcap [expr {$xvdd + 1.9}]
    set width [expr {$xcap + 27.6}]
    box [format %.3fum $xcap] 0.4um [format %.3fum $xcap] 0.4um
    magic::gencell sg13g2::cap_cmim xc1 w 26 l 26
    trimdac_rect metal4 [expr {$xcap + 0.5}] 0.45 [expr {$xcap + 26.7}] 1.25
    trimdac_rect via3 [expr {$xcap + 0.6}] 0.55 [expr {$xcap + 26.6}] 1.15
    trimdac_rect via4 [expr {$xcap + 0.6}] 0.55 [expr {$xcap + 26.6}] 1.15
    set ymid [expr {$height / 2.0}]
    trimdac_rect metal5 [expr {$xnb - 0.4}] [expr {$ymid - 1.5}] [expr {$xcap - 0.6}] [expr {$ymid + 1.5}]
    trimdac_rect metal4 [expr {$xnb - 0.4}] [expr {$ymid - 1.5}] [expr {$xcap - 0.6}] [expr {$ymid + 1.5}]
    trimdac_rect via4 [expr {$xnb - 0.3}] [expr {$ymid - 1.4}] [expr {$xcap - 0.7}] [expr {$ymid + 1.4}]
    trimdac_rect via5 [expr {$xnb - 0.2}] [expr {$ymid - 1.2}] [expr {$xcap - 0.8}] [expr {$ymid + 1.2}]
    trimdac_rect metal6 [expr {$xnb - 0.7}] [expr {$ymid - 1.7}] [expr {$xcap + 1.5}] [expr {$ymid + 1.7}]
    trimdac_rect via3 [expr {$xnb - 0.3}] [expr {$ymid - 1.4}] [expr {$xnb + 0.3}] [expr {$ymid - 0.8}]
    trimdac_rect metal3 [expr {$xnb - 0.4}] [expr {$ymid - 1.5}] [expr {$xnb + 0.4}] [expr {$ymid - 0.7}]
    trimdac_rect metal3 [expr {$xnb - 0.1}] [expr {$ya + 1.6}] [expr {$xnb + 0.1}] [expr {$ymid - 1.0}]

    # supply spines and straps
    trimdac_rect metal2 [expr {$xvss - 0.1}] 0.6 [expr {$xvss + 0.1}] [expr {$vssy + 0.15}]
    trimdac_via2 $xvss 0.6
    trimdac_rect metal2 [expr {$xvdd - 0.1}] [expr {$ya + 2.10}] [expr {$xvdd + 0.1}] [expr {$height - 0.6}]
    trimdac_via2 $xvdd [expr {$height - 0.6}]

    # ports, in the order of the subcircuit
    set index 1
    foreach bit {0 1 2 3 4 5} {
        set bx [expr {$head($bit) + 0.1 + 1.65}]
        set cy9 [expr {$ylog + 8.1}]
        trimdac_port code$bit $index metal3 [expr {$bx - 0.3}] [expr {$cy9 - 0.3}] [expr {$bx + 0.3}] [expr {$cy9 + 0.3}]
        incr index
    }
    set bx [expr {$x0 + 4.7 * 3 + 0.1 + 1.65}]
    set cy9 [expr {$ylog + 8.1}]
    trimdac_port sign $index metal3 [expr {$bx - 0.3}] [expr {$cy9 - 0.3}] [expr {$bx + 0.3}] [expr {$cy9 + 0.3}]
    incr index
    set xc [expr {$x0 + 4.7 * 4 - 0.9}]
    trimdac_stack $xc $g9
    trimdac_port clk $index metal3 [expr {$xc - 0.3}] [expr {$g9 - 0.3}] [expr {$xc + 0.3}] [expr {$g9 + 0.3}]
    incr index
    # nbias pin above the capacitor tab, so that it is reached from the top
    trimdac_rect metal3 [expr {$xnb - 0.1}] [expr {$ymid - 1.0}] [expr {$xnb + 0.1}] [expr {$height - 4.0}]
    trimdac_port nbias $index metal3 [expr {$xnb - 0.3}] [expr {$height - 4.3}] [expr {$xnb + 0.3}] [expr {$height - 3.7}]
    incr index
    trimdac_port outp $index metal3 [expr {$xo - 0.3}] [expr {$ym - 1.5}] [expr {$xo + 0.3}] [expr {$ym - 0.9}]
    incr index
    trimdac_port outn $index metal3 [expr {$xo - 0.3}] [expr {$ym + 0.9}] [expr {$xo + 0.3}] [expr {$ym + 1.5}]
    incr index
    trimdac_port vdd $index metal3 0 [expr {$height - 1.3}] $width $height
    incr index
    trimdac_port vss $index metal3 0 0 $width 1.3

    foreach child [cellname list children trimdac] {
        load $child
        save $child
    }
    load trimdac
    select top cell
    save trimdac
    snap $oldsnap
}

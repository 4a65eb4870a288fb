# Pin landings and risers

# Track positions of the Metal2 pin columns inside a span
proc layout::tracks_in {low high} {
    variable g
    set site [dict get $g site_width]
    set result {}
    set first [expr {int(ceil(double($low - $site / 2) / $site))}]
    for {set n $first} {$n * $site + $site / 2 <= $high} {incr n} {
        lappend result [expr {$n * $site + $site / 2}]
    }
    return $result
}

# Whether a Metal2 shape keeps half of M2.b from both sides of the cell,
# so that it also clears the like shape of a mirrored neighbour
proc layout::clear_of_sides {rect} {
    variable g
    set margin [expr {([dict get $g m2_space] + 1) / 2}]
    lassign $rect left bottom right top
    if {$left < $margin} {
        return 0
    }
    if {[dict exists $g cell_width] && $right > [dict get $g cell_width] - $margin} {
        return 0
    }
    return 1
}

# Metal2 pin landing on a site column over one of a pin's pad-row bars
proc layout::pin_landing {net rects reserved {only {}} {tracks {}}} {
    variable g
    set row [dict get $g gate_row]
    set via_half [expr {[dict get $g via_size] / 2}]
    set m1_long [expr {[dict get $g via_m1_long] / 2}]
    set landing_half [dict get $g landing_half]
    foreach rect $rects {
        lassign $rect left bottom right top
        set middle [expr {(($left + $right) / 2) / 5 * 5}]
        set candidates [lsort -command [list layout::closer $middle] \
            [tracks_in [expr {$left - [dict get $g site_width]}] [expr {$right + [dict get $g site_width]}]]]
        foreach x $candidates {
            set landings [dict get $g landings]
            if {[llength $tracks]} {
                set landings [lmap track $tracks {lindex $landings [lsearch -exact -integer -index 0 $landings $track]}]
            }
            foreach landing $landings {
                lassign $landing track stub_bottom stub_top
                if {[llength $only] && [list $x $track] ni $only} continue
                set stub [list [expr {$x - $landing_half}] $stub_bottom [expr {$x + $landing_half}] $stub_top]
                if {![clear_of_sides $stub]} continue
                set via [list [expr {$x - $via_half}] [expr {$row - $via_half}] [expr {$x + $via_half}] [expr {$row + $via_half}]]
                if {![fits m2 $stub $net $reserved] || ![fits v1 $via $net]} continue

                # Grow the bar where the via's Metal1 overhangs it
                set low [expr {$x - $m1_long}]
                set high [expr {$x + $m1_long}]
                set grown {}
                if {$low < $left || $high > $right} {
                    set grown [list [tcl::mathfunc::min $left $low] $bottom [tcl::mathfunc::max $right $high] $top]
                    if {![fits m1 $grown $net]} continue
                }
                if {[llength $grown]} {
                    add m1 {*}$grown $net
                }
                add v1 {*}$via $net
                add m2 {*}$stub $net
                return [list $x [list [concat m2 $stub [list $net]]] $track $rect]
            }
        }
    }
    return ""
}

# Landing places of a pin, fewest other nets in the way of the probe route
# first. The pin's own net reaches its landing as a pad of its run.
proc layout::landing_crossings {net rects} {
    variable g
    set row [dict get $g gate_row]
    set via_half [expr {[dict get $g via_size] / 2}]
    set landing_half [dict get $g landing_half]
    set site [dict get $g site_width]
    set result {}
    set seen {}
    foreach rect $rects {
        lassign $rect left bottom right top
        foreach x [tracks_in [expr {$left - $site}] [expr {$right + $site}]] {
            if {$x in $seen} continue
            lappend seen $x
            set via [list [expr {$x - $via_half}] [expr {$row - $via_half}] [expr {$x + $via_half}] [expr {$row + $via_half}]]
            foreach landing [dict get $g landings] {
                lassign $landing track stub_bottom stub_top
                set stub [list [expr {$x - $landing_half}] $stub_bottom [expr {$x + $landing_half}] $stub_top]
                set nets {}
                foreach shape $layout::shapes {
                    lassign $shape layer x1 y1 x2 y2 other
                    if {$other eq $net} continue
                    set rect_other [list $x1 $y1 $x2 $y2]
                    set hit 0
                    if {$layer eq "v1"} {
                        set hit [expr {[distance $via $rect_other] < [template::rule V1.b]}]
                    } elseif {$layer eq "m2"} {
                        set hit [expr {[distance $stub $rect_other] < [space_rule m2 $stub $rect_other]}]
                    }
                    if {$hit && $other ni $nets} {
                        lappend nets $other
                    }
                }
                lappend result [list [list $x $track] [llength $nets]]
            }
        }
    }
    return [lsort -integer -index 1 $result]
}

# A point on a pad-row bar where a Metal2 vertical can drop to the bridge row
proc layout::access_point {net rect reserved} {
    variable g
    set row [dict get $g gate_row]
    set m1_short [expr {[dict get $g via_m1_short] / 2}]
    set m2_half [expr {[dict get $g m2_width] / 2}]
    set m2_long [expr {[dict get $g via_m2_long] / 2}]
    set via_half [expr {[dict get $g via_size] / 2}]
    lassign $rect left bottom right top
    set candidates [tracks_in [expr {$left - 480}] [expr {$right + 480}]]
    set middle [expr {(($left + $right) / 2) / 5 * 5}]
    set candidates [lsort -command [list layout::closer $middle] $candidates]
    for {set step 0} {$step <= $right - $left} {incr step 5} {
        foreach x [list [expr {$middle - $step}] [expr {$middle + $step}]] {
            if {$x - $m1_short >= $left && $x + $m1_short <= $right} {lappend candidates $x}
        }
    }
    foreach x $candidates {
        set m2 [list [expr {$x - $m2_half}] [expr {[dict get $g bridge_y] - $m2_half}] \
            [expr {$x + $m2_half}] [expr {$row + $m2_long}]]
        if {![fits m2 $m2 $net $reserved]} continue
        set low [expr {$x - $m1_short}]
        set high [expr {$x + $m1_short}]
        if {$low < $left || $high > $right} {
            set grown [list [tcl::mathfunc::min $left $low] $bottom [tcl::mathfunc::max $right $high] $top]
            if {![fits m1 $grown $net]} continue
            add m1 {*}$grown $net
        }
        add m2 {*}$m2 $net
        add v1 [expr {$x - $via_half}] [expr {$row - $via_half}] [expr {$x + $via_half}] [expr {$row + $via_half}] $net
        return $x
    }
    return ""
}

proc layout::closer {middle a b} {
    return [expr {abs($a - $middle) - abs($b - $middle)}]
}

# Join the verticals of a bridged input on the bridge row
proc layout::bridge {net points reserved} {
    variable g
    set m2_half [expr {[dict get $g m2_width] / 2}]
    set y [dict get $g bridge_y]
    set rect [list [expr {[tcl::mathfunc::min {*}$points] - $m2_half}] [expr {$y - $m2_half}] \
        [expr {[tcl::mathfunc::max {*}$points] + $m2_half}] [expr {$y + $m2_half}]]
    if {![fits m2 $rect $net $reserved]} {
        error "input $net: the Metal2 bridge row is blocked"
    }
    add m2 {*}$rect $net
}

# Metal2 riser from an output via to the ring row, then Metal1 up
proc layout::riser {net x y reserved} {
    variable g
    set m2_half [expr {[dict get $g m2_width] / 2}]
    set m2_long [expr {[dict get $g via_m2_long] / 2}]
    set m1_short [expr {[dict get $g via_m1_short] / 2}]
    set m1_long [expr {[dict get $g via_m1_long] / 2}]
    set via_half [expr {[dict get $g via_size] / 2}]
    set top [dict get $g riser_via]
    set offsets {0}
    for {set step 50} {$step <= 800} {incr step 50} {
        lappend offsets $step -$step
    }
    foreach offset $offsets {
        set column [expr {$x + $offset}]
        set jog [list [expr {[tcl::mathfunc::min $x $column] - $m2_long}] [expr {$y - $m2_half}] \
            [expr {[tcl::mathfunc::max $x $column] + $m2_long}] [expr {$y + $m2_half}]]
        set vertical [list [expr {$column - $m2_half}] [expr {$y - $m2_half}] \
            [expr {$column + $m2_half}] [expr {$top + $m2_long}]]
        set upper [list [expr {$column - $m1_short}] [expr {$top - $m1_long}] \
            [expr {$column + $m1_short}] [dict get $g connector_top]]
        if {![fits m2 $jog $net $reserved] || ![fits m2 $vertical $net $reserved]} continue
        if {![fits m1 $upper $net]} continue
        add m2 {*}$jog $net
        add m2 {*}$vertical $net
        add m1 {*}$upper $net
        add v1 [expr {$column - $via_half}] [expr {$top - $via_half}] [expr {$column + $via_half}] [expr {$top + $via_half}] $net
        return $column
    }
    return ""
}

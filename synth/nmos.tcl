# NMOS band placement

# Top of an NMOS active: a narrow finger reaches just high enough for a
# drain contact over the output strap, so that it also reaches down to
# GND contacts on the rail
proc layout::active_top {width} {
    variable g
    set low [expr {[dict get $g drain_contact_low] + [dict get $g contact] + [template::rule Cnt.c]}]
    return [tcl::mathfunc::min [dict get $g nmos_top] \
        [tcl::mathfunc::max [expr {[dict get $g nmos_bottom] + $width}] $low]]
}

# Place islands left to right from x; returns columns and gates. An island
# may hold fingers of two widths, such as a diode that shares a contact
# column with a wider input device. The active then steps down beside the
# shared column, and the narrow gate keeps Gat.d from the wider active.
proc layout::place_islands {islands x} {
    variable g
    set contact [dict get $g contact]
    set half [expr {$contact / 2}]
    set enclosure [template::rule Cnt.c]
    set to_gate [dict get $g gate_to_contact]
    set to_step [tcl::mathfunc::max $to_gate [expr {$enclosure + [template::rule Gat.d]}]]
    set internal [dict get $g internal_gap]
    set columns {}
    set gates {}
    set actives {}
    set first 1
    foreach island $islands {
        lassign $island path contacted
        if {!$first} {
            set x [expr {$x + [dict get $g island_gap]}]
        }
        set first 0
        set left $x
        set count [llength $path]
        set widths {}
        for {set index 1} {$index < $count} {incr index 2} {
            set finger [lindex $path $index]
            if {[dict get $finger w] > [dict get $g nmos_finger_max]} {
                error "NMOS finger [dict get $finger name] of [dict get $finger w] nm exceeds the [dict get $g nmos_finger_max] nm NMOS band"
            }
            lappend widths [dict get $finger w]
        }
        set cursor [expr {$x + $enclosure}]
        set edges {}
        for {set index 0} {$index < $count} {incr index} {
            set item [lindex $path $index]
            if {$index % 2 == 0} {
                set before [expr {$index > 0 ? [lindex $widths [expr {$index / 2 - 1}]] : 0}]
                set after [expr {$index < $count - 1 ? [lindex $widths [expr {$index / 2}]] : 0}]
                if {[dict get $contacted $index]} {
                    if {$index > 0} {
                        set cursor [expr {$cursor + ($before < $after ? $to_step : $to_gate)}]
                    }
                    set width [tcl::mathfunc::max $before $after]
                    lappend columns [dict create net $item x [expr {$cursor + $half}] \
                        bottom [expr {[active_top $width] - $width}] top [active_top $width]]
                    lappend edges [expr {$cursor - $enclosure}] [expr {$cursor + $contact + $enclosure}]
                    set cursor [expr {$cursor + $contact}]
                    if {$index < $count - 1} {
                        set cursor [expr {$cursor + ($after < $before ? $to_step : $to_gate)}]
                    }
                } else {
                    lappend edges $cursor [expr {$cursor + $internal}]
                    set cursor [expr {$cursor + $internal}]
                }
            } else {
                set length [dict get $item l]
                lappend gates [dict create net [dict get $item gate] left $cursor \
                    right [expr {$cursor + $length}] x [expr {$cursor + $length / 2}] \
                    w [dict get $item w] \
                    diode [expr {[dict get $item gate] eq [dict get $item drain]}]]
                set cursor [expr {$cursor + $length}]
            }
        }
        set right [expr {$cursor + $enclosure}]

        # One active for one width, else one piece per finger between its nodes
        if {[llength [lsort -unique $widths]] == 1} {
            set width [lindex $widths 0]
            lappend actives [list $left [expr {[active_top $width] - $width}] $right [active_top $width]]
        } else {
            foreach width $widths index [lsearch -all $widths *] {
                set from [lindex $edges [expr {2 * $index}]]
                set to [lindex $edges [expr {2 * $index + 3}]]
                lappend actives [list $from [expr {[active_top $width] - $width}] $to [active_top $width]]
            }
        }
        set x $right
    }
    return [dict create columns $columns gates $gates actives $actives right $x]
}

# Width of a set of islands
proc layout::islands_width {islands} {
    set placed [place_islands $islands 0]
    return [dict get $placed right]
}

# Decide which trail nodes get contacts
proc layout::contacted {path internal_nodes} {
    set result {}
    set count [llength $path]
    for {set index 0} {$index < $count} {incr index 2} {
        set node [lindex $path $index]
        set inner [expr {$index > 0 && $index < $count - 1 && $node in $internal_nodes}]
        dict set result $index [expr {!$inner}]
    }
    return $result
}

# Nearest contact columns on each side of a gate
proc layout::neighbours {gate columns} {
    set left ""
    set right ""
    foreach column $columns {
        set dx [expr {[dict get $column x] - [dict get $gate x]}]
        if {$dx < 0 && ($left eq "" || $dx > [dict get $left x] - [dict get $gate x])} {
            set left $column
        }
        if {$dx > 0 && ($right eq "" || $dx < [dict get $right x] - [dict get $gate x])} {
            set right $column
        }
    }
    return [list $left $right]
}

# Contact column over an NMOS island
proc layout::nmos_column {column {linked 0}} {
    variable g
    set x [dict get $column x]
    set half [expr {[dict get $g contact] / 2}]
    set pitch [dict get $g contact_pitch]
    set endcap [template::rule M1.c1]
    set enclosure [template::rule Cnt.c]
    set net [dict get $column net]
    set low [expr {[dict get $column bottom] + $enclosure}]
    set top_limit [expr {[dict get $g column_top] - $endcap}]
    if {$net ne "GND"} {
        set low [tcl::mathfunc::max $low [dict get $g drain_contact_low]]
        if {$linked} {
            set top_limit [dict get $column top]
        } else {
            set top_limit [expr {[dict get $g column_top] - [dict get $g via_m1_short]}]
        }
    }
    set top_limit [tcl::mathfunc::min $top_limit [expr {[dict get $column top] - $enclosure}]]
    set bottoms {}
    for {set y $low} {$y + 2 * $half <= $top_limit} {incr y $pitch} {
        lappend bottoms $y
    }
    if {![llength $bottoms]} {
        error "no contact fits in the $net column at x $x"
    }
    foreach y $bottoms {
        add ndc [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + 2 * $half}] $net
    }
    set m1_bottom [expr {[lindex $bottoms 0] - $endcap}]
    set m1_top [expr {[lindex $bottoms end] + 2 * $half + $endcap}]
    if {$net eq "GND"} {
        set m1_bottom [tcl::mathfunc::min $m1_bottom [dict get $g gnd_rail_bottom]]
    }
    return [list [expr {$x - $half}] $m1_bottom [expr {$x + $half}] $m1_top]
}

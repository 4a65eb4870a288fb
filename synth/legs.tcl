# Pull-down legs

# Split a stage's pull-down into chains of fingers from its output to GND
proc layout::legs {stage output ports} {
    set fingers {}
    foreach device [dict get $stage pulldown] {
        lappend fingers {*}[fingers $device]
    }
    set degree {}
    foreach finger $fingers {
        dict incr degree [dict get $finger drain]
        dict incr degree [dict get $finger source]
    }
    set used {}
    set legs {}
    foreach start $fingers {
        if {[dict get $start name] in $used} continue
        set ends [list [dict get $start drain] [dict get $start source]]
        if {$output ni $ends} continue
        set node $output
        set finger $start
        set gates {}
        set names {}
        while 1 {
            lappend used [dict get $finger name]
            lappend gates [dict get $finger gate]
            lappend names [dict get $finger name]
            set node [expr {[dict get $finger drain] eq $node ? [dict get $finger source] : [dict get $finger drain]}]
            if {$node eq "GND"} break
            if {$node eq $output || $node in $ports || [dict get $degree $node] != 2} {
                error "stage $output: finger [dict get $finger name] ends on $node, so the pull-down is not a set of legs from $output to GND"
            }
            set next ""
            foreach other $fingers {
                if {[dict get $other name] in $used} continue
                if {[dict get $other drain] eq $node || [dict get $other source] eq $node} {
                    set next $other
                    break
                }
            }
            if {$next eq ""} {
                error "stage $output: node $node has no second finger"
            }
            set finger $next
        }
        lappend legs [dict create gates $gates names $names w [dict get $start w] l [dict get $start l]]
    }
    foreach finger $fingers {
        if {[dict get $finger name] ni $used} {
            error "stage $output: finger [dict get $finger name] is on no leg from $output to GND"
        }
    }
    if {![llength $legs]} {
        error "stage $output has no pull-down"
    }
    set widths [lsort -integer -unique [lmap finger $fingers {dict get $finger w}]]
    set lengths [lsort -integer -unique [lmap finger $fingers {dict get $finger l}]]
    if {[llength $widths] > 1 || [llength $lengths] > 1} {
        error "stage $output: pull-down fingers differ in size ($widths nm wide, $lengths nm long)"
    }
    return $legs
}

# Gate sequence of legs laid end to end, every other leg turned round
proc layout::leg_sequence {legs} {
    set sequence {}
    set index 0
    foreach leg $legs {
        set gates [dict get $leg gates]
        if {$index % 2} {
            set gates [lreverse $gates]
        }
        lappend sequence $gates
        incr index
    }
    return $sequence
}

# Pad groups of a gate sequence: neighbours of one net share a bar
proc layout::sequence_runs {sequence} {
    set runs 0
    set last ""
    foreach gates $sequence {
        foreach gate $gates {
            if {$gate ne $last} {
                incr runs
            }
            set last $gate
        }
    }
    return $runs
}

# Order the legs for the fewest pad groups
proc layout::arrange_legs {legs} {
    if {[llength $legs] > 7} {
        return $legs
    }
    set best ""
    set best_runs 0
    foreach order [permutations [lsort -integer [lmap leg $legs {incr count}]]] {
        set trial [lmap index $order {lindex $legs [expr {$index - 1}]}]
        set runs [sequence_runs [leg_sequence $trial]]
        if {$best eq "" || $runs < $best_runs} {
            set best $trial
            set best_runs $runs
        }
    }
    return $best
}

# Island items of a stage: the legs, then the diode
proc layout::stage_islands {stage output ports} {
    # A stage with no pull-down, such as a constant high, is its diode alone
    if {![llength [dict get $stage pulldown]]} {
        return [list [diode_island $stage $output]]
    }
    set legs [arrange_legs [legs $stage $output $ports]]
    set items [list [list contact $output]]
    set index 0
    foreach gates [leg_sequence $legs] {
        set first 1
        foreach gate $gates {
            if {!$first} {
                lappend items [list gap]
            }
            lappend items [list gate $gate 0]
            set first 0
        }
        lappend items [list contact [expr {$index % 2 ? $output : "GND"}]]
        incr index
    }
    set main [dict create items $items w [dict get [lindex $legs 0] w] l [dict get [lindex $legs 0] l]]
    return [list $main [diode_island $stage $output]]
}

# Island of a stage's diode, one finger
proc layout::diode_island {stage output} {
    set diode [dict get $stage diode]
    if {[dict get $diode ng] != 1 || [dict get $diode m] != 1} {
        error "stage $output: the diode [dict get $diode name] must be one finger"
    }
    return [dict create items [list [list contact $output] [list gate $output 1] [list contact GND]] \
        w [dict get $diode w] l [dict get $diode l]]
}

# Mirror an island's items
proc layout::mirror_island {island} {
    dict set island items [lreverse [dict get $island items]]
    return $island
}

# Islands of a stage in x order, the diode on the given side
proc layout::stage_block {islands side output} {
    if {[llength $islands] == 1} {
        set diode [lindex $islands 0]
        return [list [expr {$side eq "right" ? $diode : [mirror_island $diode]}]]
    }
    lassign $islands main diode
    set items [dict get $main items]
    if {$side eq "right"} {
        if {[lindex $items end] ne [list contact $output]} {
            set main [mirror_island $main]
        }
        return [list $main $diode]
    }
    if {[lindex $items 0] ne [list contact $output]} {
        set main [mirror_island $main]
    }
    return [list [mirror_island $diode] $main]
}

# PMOS row

# Width of one MP_SRC group
proc layout::pmos_group_width {device} {
    variable g
    set count [expr {[dict get $device ng] * [dict get $device m]}]
    set contact [dict get $g contact]
    set enclosure [template::rule Cnt.c]
    set to_gate [dict get $g gate_to_contact]
    return [expr {2 * $enclosure + ($count + 1) * $contact + 2 * $count * $to_gate + $count * [dict get $device l]}]
}

# Draw PMOS devices left to right; returns columns and gates
proc layout::pmos_row {devices start} {
    return [pmos_chain $devices $start]
}

# Every order of a short list
proc layout::permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    for {set index 0} {$index < [llength $items]} {incr index} {
        foreach rest [permutations [lreplace $items $index $index]] {
            lappend result [concat [list [lindex $items $index]] $rest]
        }
    }
    return $result
}

# Source and drain nets at both ends of a device as drawn
proc layout::end_nets {device flip} {
    set count [expr {[dict get $device ng] * [dict get $device m]}]
    set nets [list [dict get $device source] [dict get $device drain]]
    if {$flip} {
        set nets [lreverse $nets]
    }
    return [list [lindex $nets 0] [lindex $nets [expr {$count % 2}]]]
}

# PMOS devices and flips in the order that shares the most end columns
proc layout::pmos_order {devices} {
    set orders [list $devices]
    if {[llength $devices] > 1 && [llength $devices] <= 5} {
        set orders [permutations $devices]
    }
    set best {}
    set best_shared -1
    foreach order $orders {
        set count [llength $order]
        for {set flips 0} {$flips < (1 << $count)} {incr flips} {
            set chain {}
            for {set index 0} {$index < $count} {incr index} {
                lappend chain [list [lindex $order $index] [expr {($flips >> $index) & 1}]]
            }
            set shared [chain_shared $chain]
            if {$shared > $best_shared} {
                set best $chain
                set best_shared $shared
            }
        }
    }
    return $best
}

# Whether each device of a chain shares its first column with the one before
proc layout::chain_links {chain} {
    set links {}
    set previous ""
    foreach entry $chain {
        lassign $entry device flip
        lassign [end_nets $device $flip] first last
        set width [expr {[dict get $device w] / [dict get $device ng]}]
        lappend links [expr {$previous ne "" && [lindex $previous 0] eq $first && [lindex $previous 1] == $width}]
        set previous [list $last $width]
    }
    return $links
}

proc layout::chain_shared {chain} {
    set shared 0
    foreach link [chain_links $chain] {
        incr shared $link
    }
    return $shared
}

# Width of a PMOS chain and of its gates, drawn at zero and taken back
proc layout::chain_width {chain} {
    variable shapes
    set saved $shapes
    set failed [catch {pmos_chain $chain 0} row options]
    set shapes $saved
    if {$failed} {
        return -options $options $row
    }
    set lefts [lmap gate [dict get $row gates] {dict get $gate left}]
    set rights [lmap gate [dict get $row gates] {dict get $gate right}]
    set span 0
    if {[llength $lefts]} {
        set span [expr {[tcl::mathfunc::max {*}$rights] - [tcl::mathfunc::min {*}$lefts]}]
    }
    return [list [dict get $row right] $span]
}

# Draw PMOS devices left to right, sharing an end column where the nets agree
proc layout::pmos_chain {chain start} {
    variable g
    set contact [dict get $g contact]
    set half [expr {$contact / 2}]
    set enclosure [template::rule Cnt.c]
    set to_gate [dict get $g gate_to_contact]
    set bottom [dict get $g pmos_bottom]
    set columns {}
    set gates {}
    set x $start
    set left ""
    set top ""
    foreach entry $chain link [chain_links $chain] {
        lassign $entry device flip
        set fingers [fingers $device]
        set width [dict get [lindex $fingers 0] w]
        if {$width > [dict get $g pmos_finger_max] || $bottom + $width > [dict get $g pmos_top_limit]} {
            error "PMOS [dict get $device name]: finger of $width nm exceeds the PMOS band"
        }
        set nets [list [dict get $device source] [dict get $device drain]]
        if {$flip} {set nets [lreverse $nets]}

        # Start a new island, or go on from the shared column
        if {$link} {
            set cursor [expr {$x - $enclosure - $contact}]
        } else {
            if {$left ne ""} {
                add pdiff $left $bottom $x $top
                set x [expr {$x + [dict get $g island_gap]}]
            }
            set left $x
            set cursor [expr {$x + $enclosure}]
            lappend columns [dict create net [lindex $nets 0] x [expr {$cursor + $half}] top [expr {$bottom + $width}]]
        }
        set top [expr {$bottom + $width}]
        set index 0
        foreach finger $fingers {
            set cursor [expr {$cursor + $contact + $to_gate}]
            set length [dict get $finger l]
            lappend gates [dict create net [dict get $finger gate] left $cursor right [expr {$cursor + $length}] top $top]
            set cursor [expr {$cursor + $length + $to_gate}]
            incr index
            lappend columns [dict create net [lindex $nets [expr {$index % 2}]] x [expr {$cursor + $half}] top $top]
        }
        set x [expr {$cursor + $contact + $enclosure}]
    }
    if {$left ne ""} {
        add pdiff $left $bottom $x $top
    }
    return [dict create columns $columns gates $gates right $x]
}

# Contacts, Metal1 and gates of a PMOS row
proc layout::pmos_wiring {row connector_nets} {
    variable g
    set half [expr {[dict get $g contact] / 2}]
    set pitch [dict get $g contact_pitch]
    set endcap [template::rule M1.c1]
    set enclosure [template::rule Cnt.c]
    set bottom [dict get $g pmos_bottom]
    set height [dict get $g row_height]
    set rail [dict get $g rail_half]
    set drains {}
    foreach column [dict get $row columns] {
        set x [dict get $column x]
        set net [dict get $column net]
        set bottoms {}
        for {set y [expr {$bottom + $enclosure}]} {$y + 2 * $half <= [dict get $column top] - $enclosure} {incr y $pitch} {
            lappend bottoms $y
        }
        foreach y $bottoms {
            add pdc [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + 2 * $half}] $net
        }
        set m1_bottom [expr {[lindex $bottoms 0] - $endcap}]
        set m1_top [expr {[lindex $bottoms end] + 2 * $half + $endcap}]
        if {$net eq "VDD"} {
            add m1 [expr {$x - $half}] $m1_bottom [expr {$x + $half}] [expr {$height - $rail}] VDD
        } elseif {$net in $connector_nets} {
            add m1 [expr {$x - $half}] [dict get $g connector_bottom] [expr {$x + $half}] $m1_top $net
            dict lappend drains $net $x
        } else {
            error "PMOS column on net $net needs a route that is not built yet"
        }
    }

    # Gates and the poly bar to VBP
    set bar_bottom [expr {[dict get $g vbp_y] - [dict get $g poly_pad_half]}]
    set bar_top [expr {[dict get $g vbp_y] + [dict get $g poly_pad_half]}]
    set lefts {}
    set rights {}
    foreach gate [dict get $row gates] {
        if {[dict get $gate net] ne "VBP"} {
            error "PMOS gate on net [dict get $gate net] needs a route that is not built yet"
        }
        add poly [dict get $gate left] $bar_bottom [dict get $gate right] \
            [expr {[dict get $gate top] + [dict get $g endcap]}] VBP
        lappend lefts [dict get $gate left]
        lappend rights [dict get $gate right]
    }
    if {[llength $lefts]} {
        add poly [tcl::mathfunc::min {*}$lefts] $bar_bottom [tcl::mathfunc::max {*}$rights] $bar_top VBP
    }
    return $drains
}

# Poly contact to VBP where Metal1 has room
proc layout::vbp_contact {row} {
    variable g
    set pad [dict get $g pad_half]
    set half [expr {[dict get $g contact] / 2}]
    set y [dict get $g vbp_y]
    set via_half [expr {[dict get $g via_size] / 2}]
    foreach gate [dict get $row gates] {
        set left [expr {[dict get $gate left] + $pad}]
        set right [expr {[dict get $gate right] - $pad}]
        set middle [expr {(($left + $right) / 2) / 5 * 5}]
        set positions [list $middle]
        for {set step 50} {$middle - $step >= $left || $middle + $step <= $right} {incr step 50} {
            if {$middle - $step >= $left} {lappend positions [expr {$middle - $step}]}
            if {$middle + $step <= $right} {lappend positions [expr {$middle + $step}]}
        }
        foreach x $positions {
            set rect [list [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]]
            if {[fits m1 $rect VBP]} {
                add m1 {*}$rect VBP
                add pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] VBP
                add v1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}] VBP
                return $x
            }
        }
    }
    return ""
}

# Stretch the outer PMOS actives of a stage cell to the side margins. The
# implant then crosses the cell side and merges with a neighbour's, as it
# does where the PMOS band is full; an implant edge left a little inside
# the side would sit under pSD.b from the neighbour's.
proc layout::pmos_to_sides {width} {
    variable g
    variable shapes
    set edge [dict get $g pmos_edge]
    set actives [lmap shape $shapes {expr {[lindex $shape 0] eq "pdiff" ? $shape : [continue]}}]
    if {![llength $actives]} return
    set first [lindex [lsort -integer -index 1 $actives] 0]
    set last [lindex [lsort -integer -index 3 $actives] end]
    lassign $first layer left bottom right top
    if {$left > $edge} {
        add pdiff $edge $bottom $left $top
    }
    lassign $last layer left bottom right top
    if {$right < $width - $edge} {
        add pdiff $right $bottom [expr {$width - $edge}] $top
    }
}

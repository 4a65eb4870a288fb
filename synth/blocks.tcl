# NMOS blocks of several stages

# Smallest gate pitch that keeps pads, poly pads and pad vias apart
proc layout::pad_pitch {} {
    variable g
    return [tcl::mathfunc::max [expr {2 * [dict get $g pad_half] + [dict get $g m1_space]}] \
        [expr {2 * [dict get $g poly_pad_half] + [template::rule Gat.b]}] \
        [expr {[dict get $g via_m2_short] + [dict get $g m2_space]}]]
}

# Place one island from x; returns columns, gates, active and right edge
proc layout::place_island {island x stage} {
    variable g
    set contact [dict get $g contact]
    set half [expr {$contact / 2}]
    set enclosure [template::rule Cnt.c]
    set to_gate [dict get $g gate_to_contact]
    set length [dict get $island l]
    set width [dict get $island w]
    if {$width > [dict get $g nmos_finger_max]} {
        error "stage $stage: NMOS finger of $width nm exceeds the [dict get $g nmos_finger_max] nm NMOS band"
    }
    set pitch [pad_pitch]
    set gap [template::up [tcl::mathfunc::max [dict get $g internal_gap] [expr {$pitch - $length}]]]
    set span [template::up [tcl::mathfunc::max [expr {2 * $to_gate + $contact}] [expr {$pitch - $length}]]]
    set before [template::up [expr {($span - $contact) / 2}]]
    set after [expr {$span - $contact - $before}]
    set items [dict get $island items]
    set count [llength $items]
    set top [active_top $width]
    set bottom [expr {$top - $width}]

    set columns {}
    set gates {}
    set cursor [expr {$x + $enclosure}]
    for {set index 0} {$index < $count} {incr index} {
        set item [lindex $items $index]
        switch -- [lindex $item 0] {
            contact {
                if {$index > 0} {
                    set cursor [expr {$cursor + ($index < $count - 1 ? $before : $to_gate)}]
                }
                lappend columns [dict create net [lindex $item 1] x [expr {$cursor + $half}] bottom $bottom top $top]
                set cursor [expr {$cursor + $contact}]
                if {$index < $count - 1} {
                    set cursor [expr {$cursor + ($index > 0 ? $after : $to_gate)}]
                }
            }
            gap {
                set cursor [expr {$cursor + $gap}]
            }
            gate {
                lappend gates [dict create net [lindex $item 1] left $cursor right [expr {$cursor + $length}] \
                    x [expr {$cursor + $length / 2}] w $width diode [lindex $item 2] stage $stage]
                set cursor [expr {$cursor + $length}]
            }
        }
    }
    set right [expr {$cursor + $enclosure}]
    return [dict create columns $columns gates $gates active [list $x $bottom $right $top] right $right]
}

# Pad x of a gate: the diode's pad leans toward its output column
proc layout::pad_x {gate columns} {
    variable g
    if {![dict get $gate diode]} {
        return [dict get $gate x]
    }
    set half [expr {[dict get $g contact] / 2}]
    lassign [neighbours $gate $columns] left right
    set near [expr {$left ne "" && [dict get $left net] eq [dict get $gate net] ? $left : $right}]
    set far [expr {$near eq $left ? $right : $left}]
    set gap [expr {abs([dict get $gate x] - [dict get $far x]) - $half}]
    set shift [tcl::mathfunc::max 0 [expr {[dict get $g m1_space] + [dict get $g pad_half] - $gap}]]
    set side [expr {[dict get $near x] > [dict get $gate x] ? 1 : -1}]
    return [expr {[dict get $gate x] + $side * $shift}]
}

# Place the stage blocks left to right with extra room before some
proc layout::place_blocks {blocks start extra} {
    variable g
    set x $start
    set placed {}
    set first 1
    foreach block $blocks {
        lassign $block output side islands
        set x [expr {$x + [dict get $extra $output]}]
        set block_columns {}
        set block_gates {}
        set actives {}
        set kinds {}
        foreach island $islands {
            if {!$first} {
                set x [expr {$x + [dict get $g island_gap]}]
            }
            set first 0
            set result [place_island $island $x $output]
            set kind [expr {[llength [dict get $island items]] == 3 && [lindex [dict get $island items] 1 2] == 1 ? "diode" : "main"}]
            foreach column [dict get $result columns] {
                dict set column kind $kind
                lappend block_columns $column
            }
            lappend block_gates {*}[dict get $result gates]
            lappend actives [dict get $result active]
            set x [dict get $result right]
        }
        set pads {}
        foreach gate $block_gates {
            lappend pads [dict create net [dict get $gate net] x [pad_x $gate $block_columns] \
                diode [dict get $gate diode] stage $output]
        }
        lappend placed [dict create output $output columns $block_columns gates $block_gates \
            actives $actives pads $pads right $x]
    }
    return $placed
}

# Diode pad of a placed block
proc layout::diode_pad {block} {
    foreach pad [dict get $block pads] {
        if {[dict get $pad diode]} {
            return $pad
        }
    }
    error "stage [dict get $block output] has no diode pad"
}

# Sorted pads of all blocks, with neighbours of one net joined in runs
proc layout::pad_runs {placed} {
    set pads {}
    foreach block $placed {
        lappend pads {*}[dict get $block pads]
    }
    set pads [lsort -integer -command {apply {{a b} {expr {[dict get $a x] - [dict get $b x]}}}} $pads]
    set runs {}
    set current {}
    foreach pad $pads {
        if {[llength $current] && [dict get [lindex $current end] net] eq [dict get $pad net]} {
            lappend current $pad
            continue
        }
        if {[llength $current]} {
            lappend runs $current
        }
        set current [list $pad]
    }
    if {[llength $current]} {
        lappend runs $current
    }
    return $runs
}

# Drawing the NMOS band

# Contact bottoms in a column between two heights
proc layout::contact_stack {low high} {
    variable g
    set contact [dict get $g contact]
    set bottoms {}
    for {set y $low} {$y + $contact <= $high} {incr y [dict get $g contact_pitch]} {
        lappend bottoms $y
    }
    return $bottoms
}

# Left and right of a diode link from its output column down to its pad,
# widened where it meets the pad to keep the neck at M1.a
proc layout::link_span {column_x pad_x} {
    variable g
    set half [expr {[dict get $g contact] / 2}]
    set pad [dict get $g pad_half]
    set left [expr {$column_x - $half}]
    set right [expr {$column_x + $half}]
    if {$column_x > $pad_x} {
        set left [tcl::mathfunc::min $left [expr {$pad_x + $pad - [template::rule M1.a]}]]
    } else {
        set right [tcl::mathfunc::max $right [expr {$pad_x - $pad + [template::rule M1.a]}]]
    }
    return [list $left $right]
}

# Draw one block's islands, columns, strap, gates and diode link
proc layout::draw_block {block} {
    variable g
    set output [dict get $block output]
    set contact [dict get $g contact]
    set half [expr {$contact / 2}]
    set enclosure [template::rule Cnt.c]
    set endcap [template::rule M1.c1]
    set row [dict get $g gate_row]
    set pad [dict get $g pad_half]
    set strap_bottom [dict get $g strap_bottom]
    set strap_top [expr {$strap_bottom + [template::rule M1.a]}]

    foreach active [dict get $block actives] {
        add ndiff {*}$active
    }

    # Strap over the output columns
    set outs [lmap column [dict get $block columns] {
        expr {[dict get $column net] eq $output ? [dict get $column x] : [continue]}
    }]
    set strap_left [expr {[tcl::mathfunc::min {*}$outs] - $half}]
    set strap_right [expr {[tcl::mathfunc::max {*}$outs] + $half}]
    add m1 $strap_left $strap_bottom $strap_right $strap_top $output

    # Contact columns
    set diode_pad [diode_pad $block]
    set link_column ""
    foreach column [dict get $block columns] {
        set x [dict get $column x]
        set net [dict get $column net]
        set active_low [expr {[dict get $column bottom] + $enclosure}]
        set active_high [expr {[dict get $column top] - $enclosure}]
        if {$net eq "GND"} {
            if {$x > $strap_left && $x < $strap_right} {
                set bottoms [contact_stack $active_low [expr {[dict get $g gnd_rail_top] - $endcap}]]
            } else {
                set bottoms [contact_stack $active_low [tcl::mathfunc::min $active_high [expr {[dict get $g column_top] - $endcap}]]]
            }
            if {![llength $bottoms]} {
                error "stage $output: no contact fits in the GND column at x $x"
            }
            set top [expr {[lindex $bottoms end] + $contact + $endcap}]
            set bottom [tcl::mathfunc::min [expr {[lindex $bottoms 0] - $endcap}] [dict get $g gnd_rail_bottom]]
            add m1 [expr {$x - $half}] $bottom [expr {$x + $half}] [tcl::mathfunc::max $top [dict get $g gnd_rail_bottom]] GND
        } elseif {$net eq $output} {
            set linked [expr {[dict get $column kind] eq "diode"}]
            set high [expr {$linked ? $active_high : [tcl::mathfunc::min $active_high [expr {[dict get $g column_top] - $endcap}]]}]
            set bottoms [contact_stack [tcl::mathfunc::max $active_low [dict get $g drain_contact_low]] $high]
            if {![llength $bottoms]} {
                error "stage $output: no contact fits in the $net column at x $x"
            }
            set top [expr {[lindex $bottoms end] + $contact + $endcap}]
            add m1 [expr {$x - $half}] $strap_bottom [expr {$x + $half}] $top $output
            if {$linked} {
                set link_column $column
            }
        } else {
            error "stage $output: node $net needs a route inside the NMOS band"
        }
        foreach y $bottoms {
            add ndc [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $contact}] $net
        }
    }

    # Gates and their pads
    foreach gate [dict get $block gates] pad_entry [dict get $block pads] {
        set net [dict get $gate net]
        set pad_x [dict get $pad_entry x]
        set bottom [expr {[active_top [dict get $gate w]] - [dict get $gate w]}]
        add poly [dict get $gate left] [expr {$bottom - [dict get $g endcap]}] [dict get $gate right] $row $net
        set poly_pad [dict get $g poly_pad_half]
        add poly [expr {$pad_x - $poly_pad}] [expr {$row - $poly_pad}] [expr {$pad_x + $poly_pad}] [expr {$row + $poly_pad}] $net
        add poly [tcl::mathfunc::min [dict get $gate left] $pad_x] [expr {$row - $half}] \
            [tcl::mathfunc::max [dict get $gate right] $pad_x] [expr {$row + $half}] $net
        add pc [expr {$pad_x - $half}] [expr {$row - $half}] [expr {$pad_x + $half}] [expr {$row + $half}] $net
    }

    # Diode link from its output column to its pad
    if {$link_column eq ""} {
        error "stage $output: the diode has no output column"
    }
    set column_x [dict get $link_column x]
    set pad_x [dict get $diode_pad x]
    lassign [link_span $column_x $pad_x] link_left link_right
    add m1 $link_left $strap_bottom $link_right [expr {$row - $pad}] $output
}

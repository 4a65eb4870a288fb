# PMOS band of several stages

# Place each stage's MP_SRC over its riser; returns the right edge and the jumper places, or "", the stage and the shift its NMOS needs
proc layout::place_sources {stages placed riser_xs} {
    variable g
    set gap [template::rule Act.b]

    # Keep the gate's pSD enclosure half a pSD space inside the cell, for the neighbour's
    set to_first_gate [expr {[template::rule Cnt.c] + [dict get $g contact] + [dict get $g gate_to_contact]}]
    set edge [tcl::mathfunc::max [dict get $g pmos_edge] [expr {[dict get $g pmos_gate_edge] - $to_first_gate}]]
    set previous [expr {$edge - $gap}]
    set saved $layout::shapes
    set vbp_xs {}
    foreach block $placed {
        set output [dict get $block output]
        set device [dict get [dict get $stages $output] source]
        set width [pmos_group_width $device]
        set riser [dict get $riser_xs $output]
        set saved_here $layout::shapes
        set floor [template::up [expr {$previous + $gap}]]
        set low [tcl::mathfunc::max $floor [template::up [expr {$riser - $width}]]]

        # Try the places that put the riser on a drain column first, then a coarse sweep
        set trial [pmos_row [list [list $device 0]] 0]
        set offsets [lmap column [dict get $trial columns] {dict get $column x}]
        set layout::shapes $saved_here
        set places {}
        foreach offset $offsets {
            lappend places [expr {$riser - $offset}]
        }
        for {set x0 $low} {$x0 <= $riser} {incr x0 120} {
            lappend places $x0
        }
        set places [lsort -integer -unique [lmap x0 $places {expr {$x0 >= $low && $x0 <= $riser ? $x0 : [continue]}}]]
        set done 0
        foreach x0 $places {
            if {$done} break
            foreach flip {0 1} {
                set before $layout::shapes
                set row_plan [pmos_row [list [list $device $flip]] $x0]
                set drains [pmos_wiring $row_plan [list $output]]
                set xs [concat [dict get $drains $output] $riser]
                set m1_short [expr {[dict get $g via_m1_short] / 2}]
                set connector [list [expr {[tcl::mathfunc::min {*}$xs] - $m1_short}] [dict get $g connector_bottom] \
                    [expr {[tcl::mathfunc::max {*}$xs] + $m1_short}] [dict get $g connector_top]]
                if {[fits m1 $connector $output]} {
                    add m1 {*}$connector $output
                    set jumpers [vbp_contact_aside $row_plan]
                    if {$jumpers ne ""} {
                        set previous [dict get $row_plan right]
                        dict set vbp_xs $output [lindex $jumpers 1]
                        set done 1
                        break
                    }
                }
                set layout::shapes $before
            }
        }
        if {!$done} {
            set layout::shapes $saved

            # Ask for the NMOS of this stage to move right by what its riser lacks, at least a site
            set lack [expr {$floor + [lindex $offsets 0] - $riser}]
            return [list "" $output [tcl::mathfunc::max [dict get $g site_width] [template::up $lack]]]
        }
    }
    return [list $previous $vbp_xs]
}

# VBP contact at one end of a free MP_SRC gate; returns "placed" and the jumper places left beside it
proc layout::vbp_contact_aside {row} {
    variable g
    set pad [dict get $g pad_half]
    set half [expr {[dict get $g contact] / 2}]
    set y [dict get $g vbp_y]
    set via_half [expr {[dict get $g via_size] / 2}]
    set space [dict get $g m1_space]
    set jumper_half [expr {[dict get $g via_m1_short] / 2}]
    set to_gate [dict get $g gate_to_contact]
    foreach gate [dict get $row gates] {
        set left [dict get $gate left]
        set right [dict get $gate right]
        for {set x [expr {$left + $pad}]} {$x <= $right - $pad} {incr x 10} {
            set rect [list [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]]
            if {![fits m1 $rect VBP]} continue
            add m1 {*}$rect VBP
            add pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] VBP
            add v1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}] VBP

            # Jumper places between the pad and the next column
            set places {}
            set low [expr {$x + $pad + $space + $jumper_half}]
            set high [expr {$right + $to_gate - $space - $jumper_half}]
            for {set place $low} {$place <= $high} {incr place [expr {2 * $jumper_half + $space}]} {
                lappend places $place
            }
            return [list placed $places]
        }
    }
    return ""
}

# VBP capacitors

# Free spans of the PMOS band, as the lowest and highest x that an added active may take
proc layout::pmos_spans {width} {
    variable g
    set gap [template::rule Act.b]
    set to_end_gate [expr {[template::rule Cnt.c] + [dict get $g contact] + [dict get $g gate_to_contact]}]
    set edge [tcl::mathfunc::max [dict get $g pmos_edge] [expr {[dict get $g pmos_gate_edge] - $to_end_gate}]]
    set actives [lsort -integer -index 0 [lmap shape $layout::shapes {
        expr {[lindex $shape 0] eq "pdiff" ? [list [lindex $shape 1] [lindex $shape 3]] : [continue]}
    }]]
    set spans {}
    set low $edge
    foreach active $actives {
        lassign $active left right
        if {$left - $gap > $low} {
            lappend spans [list $low [expr {$left - $gap}]]
        }
        set low [tcl::mathfunc::max $low [expr {$right + $gap}]]
    }
    if {$width - $edge > $low} {
        lappend spans [list $low [expr {$width - $edge}]]
    }
    return $spans
}

# Draw one capacitor from x with its VDD columns and VBP contact; returns 0 and draws nothing when the wiring is in the way
proc layout::draw_capacitor {device x} {
    variable shapes
    set before $shapes
    set row [pmos_chain [list [list $device 0]] $x]
    pmos_wiring $row {}
    if {[vbp_contact $row] eq ""} {
        set shapes $before
        return 0
    }

    # Check the new Metal1, poly and vias against what was drawn before
    set added [lrange $shapes [llength $before] end]
    set shapes $before
    foreach shape $added {
        lassign $shape layer x1 y1 x2 y2 net
        if {$layer in {m1 poly v1} && ![fits $layer [list $x1 $y1 $x2 $y2] $net]} {
            return 0
        }
    }
    set shapes [concat $before $added]
    return 1
}

# Place the VBP capacitors in the free spans of the PMOS band, the largest
# first, each in the tightest span that holds it. They take the room that the
# stages leave and never move a stage or widen the cell.
proc layout::place_capacitors {capacitors width} {
    variable g
    set step [expr {10 * [dict get $g grid]}]

    # Measure each capacitor's active and gate area
    set sized {}
    foreach device $capacitors {
        set length [lindex [chain_width [list [list $device 0]]] 0]
        lappend sized [list [dict get $device name] $length [expr {[dict get $device w] * [dict get $device l]}] $device]
    }
    set sized [lsort -index 0 $sized]
    set sized [lsort -integer -decreasing -index 2 $sized]

    foreach entry $sized {
        lassign $entry name length area device
        set spans [pmos_spans $width]
        if {![llength $spans]} {
            error "capacitor $name needs $length nm of PMOS active, and the PMOS band has no free span"
        }
        set widest [tcl::mathfunc::max {*}[lmap span $spans {expr {[lindex $span 1] - [lindex $span 0]}}]]
        if {$widest < $length} {
            error "capacitor $name needs $length nm of PMOS active, and the widest free span of the PMOS band holds $widest nm"
        }
        set fitting [lmap span $spans {
            lassign $span low high
            expr {$high - $low >= $length ? [list $low $high [expr {$high - $low}]] : [continue]}
        }]
        set placed 0
        foreach span [lsort -integer -index 2 $fitting] {
            lassign $span low high
            set first [template::up $low]
            set last [template::down [expr {$high - $length}]]
            set middle [template::down [expr {($first + $last) / 2}]]

            # Try the middle of the span first, then outward, then both ends
            set places [list $middle]
            for {set offset $step} {$middle - $offset >= $first || $middle + $offset <= $last} {incr offset $step} {
                if {$middle - $offset >= $first} {lappend places [expr {$middle - $offset}]}
                if {$middle + $offset <= $last} {lappend places [expr {$middle + $offset}]}
            }
            lappend places $first $last
            foreach x $places {
                if {$x < $first || $x > $last} continue
                if {[draw_capacitor $device $x]} {
                    set placed 1
                    break
                }
            }
            if {$placed} break
        }
        if {!$placed} {
            error "capacitor $name: no free span of the PMOS band leaves room for its VDD columns and VBP contact"
        }
    }
}

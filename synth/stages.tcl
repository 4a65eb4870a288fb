# Multi-stage planner and router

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

    set diode [dict get $stage diode]
    if {[dict get $diode ng] != 1 || [dict get $diode m] != 1} {
        error "stage $output: the diode [dict get $diode name] must be one finger"
    }
    set diode_island [dict create items [list [list contact $output] [list gate $output 1] [list contact GND]] \
        w [dict get $diode w] l [dict get $diode l]]
    return [list $main $diode_island]
}

# Mirror an island's items
proc layout::mirror_island {island} {
    dict set island items [lreverse [dict get $island items]]
    return $island
}

# Islands of a stage in x order, the diode on the given side
proc layout::stage_block {islands side output} {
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

# NMOS placement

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

# Order search

# Pads and width of one stage block placed alone at x = 0
proc layout::block_shape {islands output side} {
    set block [list $output $side [stage_block $islands $side $output]]
    set placed [lindex [place_blocks [list $block] 0 [dict create $output 0]] 0]
    set pads [lmap pad [dict get $placed pads] {list [dict get $pad net] [dict get $pad x]}]
    return [list $block $pads [dict get $placed right]]
}

# Quick score of an order: the most nets over one point, then their total span
proc layout::order_score {shapes} {
    variable g
    set x 0
    set pads {}
    foreach shape $shapes {
        lassign $shape block block_pads right
        foreach pad $block_pads {
            lappend pads [list [lindex $pad 0] [expr {$x + [lindex $pad 1]}]]
        }
        set x [expr {$x + $right + [dict get $g island_gap]}]
    }
    set spans {}
    set last ""
    foreach pad [lsort -integer -index 1 $pads] {
        lassign $pad net at
        set fresh [expr {$net ne $last}]
        set last $net
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high count
            dict set spans $net [list $low $at [expr {$count + $fresh}]]
        } else {
            dict set spans $net [list $at $at 1]
        }
    }
    set events {}
    set total 0
    dict for {net span} $spans {
        lassign $span low high count
        if {$count < 2} continue
        lappend events [list $low 1] [list $high -1]
        incr total [expr {$high - $low}]
    }
    set depth 0
    set most 0
    foreach event [lsort -command {apply {{a b} {
        if {[lindex $a 0] != [lindex $b 0]} {return [expr {[lindex $a 0] - [lindex $b 0]}]}
        return [expr {[lindex $b 1] - [lindex $a 1]}]
    }}} $events] {
        incr depth [lindex $event 1]
        set most [tcl::mathfunc::max $most $depth]
    }
    return [list $most $total]
}

# Candidate stage orders, best quick score first
proc layout::stage_orders {stage_islands limit} {
    set outputs [dict keys $stage_islands]

    # Stages that each output drives
    set loads {}
    foreach output $outputs {
        set driven {}
        foreach other $outputs {
            if {$other eq $output} continue
            foreach island [dict get $stage_islands $other] {
                foreach item [dict get $island items] {
                    if {[lindex $item 0] eq "gate" && [lindex $item 1] eq $output} {
                        lappend driven $other
                    }
                }
            }
        }
        dict set loads $output [lsort -unique $driven]
    }
    set cache {}
    set scored {}
    foreach order [permutations $outputs] {
        set shapes {}
        set position 0
        foreach output $order {
            set places [lmap other [dict get $loads $output] {lsearch -exact $order $other}]
            set side right
            if {[llength $places] && [tcl::mathop::+ {*}$places] < $position * [llength $places]} {
                set side left
            }
            if {![dict exists $cache $output,$side]} {
                dict set cache $output,$side [block_shape [dict get $stage_islands $output] $output $side]
            }
            lappend shapes [dict get $cache $output,$side]
            incr position
        }
        lassign [order_score $shapes] most total
        lappend scored [list $most $total [lmap shape $shapes {lindex $shape 0}]]
    }
    set scored [lsort -integer -index 1 $scored]
    set scored [lsort -integer -index 0 $scored]
    return [lmap entry [lrange $scored 0 [expr {$limit - 1}]] {lindex $entry 2}]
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
    set link_left [expr {$column_x - $half}]
    set link_right [expr {$column_x + $half}]
    if {$column_x > $pad_x} {
        set link_left [tcl::mathfunc::min $link_left [expr {$pad_x + $pad - [template::rule M1.a]}]]
    } else {
        set link_right [tcl::mathfunc::max $link_right [expr {$pad_x - $pad + [template::rule M1.a]}]]
    }
    add m1 $link_left $strap_bottom $link_right [expr {$row - $pad}] $output
}

# PMOS band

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

# Channel router

# Track heights and layers
proc layout::tracks {} {
    variable g
    set m2 [dict get $g m2_width]
    set m2_space [dict get $g m2_space]
    set m1_space [dict get $g m1_space]
    set row [dict get $g gate_row]
    set pad [dict get $g pad_half]
    set m2_long [expr {[dict get $g via_m2_long] / 2}]
    set t_width [dict get $g via_m1_short]

    set low1 [dict get $g bridge_y]
    set low2 [dict get $g channel_low2]
    set up [dict get $g channel_up]
    set vbp_top [expr {[dict get $g vbp_y] + [dict get $g vbp_half]}]
    set vbp_bottom [expr {[dict get $g vbp_y] - [dict get $g vbp_half]}]
    set high1 [expr {$vbp_top + $m2_space + $m2 / 2}]
    set high2 [expr {$high1 + $m2 + $m2_space}]
    set ceiling [expr {[dict get $g row_height] - [dict get $g rail_half] - $m2_space}]

    set result [dict create]
    dict set result L1 [list m2 $low1 $m2]
    if {$low2 + $m2 / 2 + $m2_space <= $row - $m2_long} {
        dict set result L2 [list m2 $low2 $m2]
    }
    if {$up + $t_width / 2 + $m1_space <= [dict get $g connector_bottom]} {
        dict set result T [list m1 $up $t_width]
    }
    if {$up + $m2 / 2 + $m2_space <= $vbp_bottom} {
        dict set result U [list m2 $up $m2]
    }
    if {$high1 + $m2 / 2 <= $ceiling} {
        dict set result P1 [list m2 $high1 $m2]
    }
    if {$high2 + $m2 / 2 <= $ceiling} {
        dict set result P2 [list m2 $high2 $m2]
    }
    return $result
}

# Spatial index of the shapes of other nets
proc layout::index_reset {extra} {
    variable index
    array unset index
    array set index {}
    foreach shape [concat $layout::shapes $extra] {
        index_add $shape
    }
}

proc layout::index_add {shape} {
    variable index
    lassign $shape layer x1 y1 x2 y2 net
    if {$layer ni {m1 m2 v1}} return
    for {set bucket [expr {$x1 / 2000}]} {$bucket <= $x2 / 2000} {incr bucket} {
        lappend index($layer,$bucket) $shape
    }
}

# True when a rectangle of a net keeps its spacing to every other shape
proc layout::index_fits {layer rect net} {
    variable index
    lassign $rect x1 y1 x2 y2
    set seen {}
    if {$layer eq "v1"} {
        set space [template::rule V1.b]
    }
    for {set bucket [expr {($x1 - 400) / 2000}]} {$bucket <= ($x2 + 400) / 2000} {incr bucket} {
        if {![info exists index($layer,$bucket)]} continue
        foreach shape $index($layer,$bucket) {
            if {[dict exists $seen $shape]} continue
            dict set seen $shape 1
            set other [lrange $shape 1 4]
            if {$layer eq "v1"} {
                if {$other eq $rect} continue
                if {[distance $rect $other] < $space} {return 0}
                continue
            }
            # Shapes of the same net join through the pads and stubs between them
            if {[lindex $shape 5] eq $net && $net ne ""} continue
            if {[touches $rect $other]} {
                return 0
            }
            if {[distance $rect $other] < [space_rule $layer $rect $other]} {
                return 0
            }
        }
    }
    return 1
}

# Via with its landings on both metals
proc layout::via_shapes {x y m1_horizontal m2_horizontal} {
    variable g
    set via [expr {[dict get $g via_size] / 2}]
    set m1_long [expr {[dict get $g via_m1_long] / 2}]
    set m1_short [expr {[dict get $g via_m1_short] / 2}]
    set m2_long [expr {[dict get $g via_m2_long] / 2}]
    set m2_short [expr {[dict get $g via_m2_short] / 2}]
    set shapes [list [list v1 [expr {$x - $via}] [expr {$y - $via}] [expr {$x + $via}] [expr {$y + $via}]]]
    if {$m1_horizontal} {
        lappend shapes [list m1 [expr {$x - $m1_long}] [expr {$y - $m1_short}] [expr {$x + $m1_long}] [expr {$y + $m1_short}]]
    } else {
        lappend shapes [list m1 [expr {$x - $m1_short}] [expr {$y - $m1_long}] [expr {$x + $m1_short}] [expr {$y + $m1_long}]]
    }
    if {$m2_horizontal} {
        lappend shapes [list m2 [expr {$x - $m2_long}] [expr {$y - $m2_short}] [expr {$x + $m2_long}] [expr {$y + $m2_short}]]
    } else {
        lappend shapes [list m2 [expr {$x - $m2_short}] [expr {$y - $m2_long}] [expr {$x + $m2_short}] [expr {$y + $m2_long}]]
    }
    return $shapes
}

# Shapes of one edge of the routing graph
proc layout::edge_shapes {from to} {
    variable g
    variable route
    set tracks $route(tracks)
    set row [dict get $g gate_row]
    set pad [dict get $g pad_half]
    set m2_half [expr {[dict get $g m2_width] / 2}]
    set m2_long [expr {[dict get $g via_m2_long] / 2}]
    lassign [split $from ,] kind_a a
    lassign [split $to ,] kind_b b

    # Pad to track stub
    if {$kind_a eq "pad" || $kind_b eq "pad"} {
        if {$kind_a ne "pad"} {
            lassign [list $kind_a $a $kind_b $b] kind_b b kind_a a
        }
        set x [dict get [lindex $route(pads) $a] x]
        lassign [dict get $tracks $kind_b] layer y width
        if {$kind_b eq "T"} {
            return [list [list m1 [expr {$x - $pad}] $row [expr {$x + $pad}] [expr {$y + $width / 2}]]]
        }
        set shapes [via_shapes $x $row 0 0]
        if {$y > $row} {
            lappend shapes [list m2 [expr {$x - $m2_half}] [expr {$row - $m2_long}] [expr {$x + $m2_half}] [expr {$y + $width / 2}]]
        } else {
            lappend shapes [list m2 [expr {$x - $m2_half}] [expr {$y - $width / 2}] [expr {$x + $m2_half}] [expr {$row + $m2_long}]]
        }
        return $shapes
    }

    set x_a [lindex $route(columns) $a]
    set x_b [lindex $route(columns) $b]

    # Along one track
    if {$kind_a eq $kind_b} {
        lassign [dict get $tracks $kind_a] layer y width
        set extend [expr {$layer eq "m1" ? $pad : $m2_long}]
        return [list [list $layer [expr {[tcl::mathfunc::min $x_a $x_b] - $extend}] [expr {$y - $width / 2}] \
            [expr {[tcl::mathfunc::max $x_a $x_b] + $extend}] [expr {$y + $width / 2}]]]
    }

    # Between tracks at one column
    set pair [lsort [list $kind_a $kind_b]]
    lassign [dict get $tracks $kind_a] layer_a y_a width_a
    lassign [dict get $tracks $kind_b] layer_b y_b width_b
    if {$pair eq {T U}} {
        return [via_shapes $x_a $y_a 1 1]
    }
    if {$pair eq {P1 P2}} {
        set low [tcl::mathfunc::min $y_a $y_b]
        set high [tcl::mathfunc::max $y_a $y_b]
        return [list [list m2 [expr {$x_a - $m2_half}] [expr {$low - $m2_half}] [expr {$x_a + $m2_half}] [expr {$high + $m2_half}]]]
    }
    if {"T" in $pair} {
        set high [expr {$kind_a eq "T" ? $y_b : $y_a}]
        set t_y [expr {$kind_a eq "T" ? $y_a : $y_b}]
        set t_half [expr {[lindex [dict get $tracks T] 2] / 2}]
        set m1_long [expr {[dict get $g via_m1_long] / 2}]
        set shapes [via_shapes $x_a $high 0 1]
        lappend shapes [list m1 [expr {$x_a - $t_half}] [expr {$t_y - $t_half}] [expr {$x_a + $t_half}] [expr {$high + $m1_long}]]
        return $shapes
    }
    error "internal: no edge between $from and $to"
}

# Neighbours of a graph node for one net, with their costs
proc layout::neighbours_of {node net} {
    variable route
    set tracks $route(tracks)
    set result {}
    lassign [split $node ,] kind index
    if {$kind eq "pad"} {
        set pad_entry [lindex $route(pads) $index]
        set column [dict get $pad_entry column]
        foreach other [dict get $route(run_pads) [dict get $pad_entry run]] {
            if {$other != $index} {
                lappend result "pad,$other" 0
            }
        }
        foreach track {T U L2 L1} cost {200 500 500 800} {
            if {[dict exists $tracks $track]} {
                lappend result "$track,$column" $cost
            }
        }
        return $result
    }
    set x [lindex $route(columns) $index]
    set weight [dict get $route(weights) $kind]
    foreach step {-1 1} {
        set next [expr {$index + $step}]
        if {$next < 0 || $next >= [llength $route(columns)]} continue
        lappend result "$kind,$next" [expr {$weight * abs([lindex $route(columns) $next] - $x) / 10}]
    }
    if {[dict exists $route(column_pads) $index]} {
        foreach pad_index [dict get $route(column_pads) $index] {
            if {[dict get [lindex $route(pads) $pad_index] net] eq $net && $kind in {T U L2 L1}} {
                lappend result "pad,$pad_index" 500
            }
        }
    }
    switch -- $kind {
        T {
            if {[dict exists $tracks U]} {lappend result "U,$index" 500}
            if {$index in $route(jumpers)} {
                foreach track {P1 P2} {
                    if {[dict exists $tracks $track]} {lappend result "$track,$index" 1500}
                }
            }
        }
        U {
            if {[dict exists $tracks T]} {lappend result "T,$index" 500}
        }
        P1 - P2 {
            set other [expr {$kind eq "P1" ? "P2" : "P1"}]
            if {[dict exists $tracks $other]} {lappend result "$other,$index" 500}
            if {$index in $route(jumpers) && [dict exists $tracks T]} {lappend result "T,$index" 1500}
        }
    }
    return $result
}

# Check an edge's shapes for one net
proc layout::edge_fits {from to net} {
    variable route
    set key [list $from $to]
    if {[info exists route(cache,$net,$key)]} {
        return $route(cache,$net,$key)
    }
    set ok 1
    foreach shape [edge_shapes $from $to] {
        if {![index_fits [lindex $shape 0] [lrange $shape 1 4] $net]} {
            set ok 0
            break
        }
    }
    set route(cache,$net,$key) $ok
    set route(cache,$net,[list $to $from]) $ok
    return $ok
}

# Route one net over its pad runs; returns 0 when a run cannot be reached
proc layout::route_net {net runs} {
    variable route
    set tree {}
    foreach pad_index [lindex $runs 0] {
        dict set tree "pad,$pad_index" 1
    }
    set targets {}
    foreach run [lrange $runs 1 end] {
        foreach pad_index $run {
            dict set targets "pad,$pad_index" $run
        }
    }
    while {[dict size $targets]} {
        array unset cost
        array unset previous
        set queue {}
        dict for {node flag} $tree {
            set cost($node) 0
            lappend queue [list 0 $node]
        }
        set found ""
        while {[llength $queue]} {
            set queue [lsort -integer -index 0 $queue]
            lassign [lindex $queue 0] node_cost node
            set queue [lrange $queue 1 end]
            if {$node_cost > $cost($node)} continue
            if {[dict exists $targets $node]} {
                set found $node
                break
            }
            foreach {next step} [neighbours_of $node $net] {
                set total [expr {$node_cost + $step}]
                if {[info exists cost($next)] && $cost($next) <= $total} continue
                if {![edge_fits $node $next $net]} continue
                set cost($next) $total
                set previous($next) $node
                lappend queue [list $total $next]
            }
        }
        if {$found eq ""} {
            return 0
        }

        # Commit the path and the whole run it reached
        set node $found
        while {[info exists previous($node)]} {
            set from $previous($node)
            foreach shape [edge_shapes $from $node] {
                set entry [concat $shape [list $net]]
                add {*}$entry
                index_add $entry
            }
            dict set tree $node 1
            set node $from
        }
        set run [dict get $targets $found]
        foreach pad_index $run {
            dict set tree "pad,$pad_index" 1
            dict unset targets "pad,$pad_index"
        }
        array unset route cache,$net,*
    }
    return 1
}

# Route every net with pads in more than one run
proc layout::route_channel {runs jumper_xs reserved} {
    variable route
    array unset route
    set route(tracks) [tracks]

    # Track costs per 10 nm: the upper tracks over the PMOS band are cheapest for long runs, and T, which the jumpers start from, dearest
    set route(weights) {L1 10 L2 10 U 12 T 16 P1 8 P2 8}

    # Columns at pads and jumper places
    set xs {}
    foreach run $runs {
        foreach pad_entry $run {
            lappend xs [dict get $pad_entry x]
        }
    }
    lappend xs {*}$jumper_xs
    set route(columns) [lsort -integer -unique $xs]
    set route(jumpers) [lmap x [lsort -integer -unique $jumper_xs] {lsearch -exact -integer $route(columns) $x}]

    set route(pads) {}
    set route(run_pads) {}
    set route(column_pads) {}
    set by_net {}
    set run_index 0
    foreach run $runs {
        set members {}
        foreach pad_entry $run {
            set column [lsearch -exact -integer $route(columns) [dict get $pad_entry x]]
            dict set pad_entry column $column
            dict set pad_entry run $run_index
            set pad_index [llength $route(pads)]
            lappend route(pads) $pad_entry
            lappend members $pad_index
            dict lappend route(column_pads) $column $pad_index
        }
        dict set route(run_pads) $run_index $members
        dict lappend by_net [dict get [lindex $run 0] net] $members
        incr run_index
    }

    # Nets of more than one run, most runs and longest first
    set nets {}
    dict for {net member_runs} $by_net {
        if {[llength $member_runs] < 2} continue
        set xs [lmap pad_index [concat {*}$member_runs] {dict get [lindex $route(pads) $pad_index] x}]
        lappend nets [list $net [llength $member_runs] [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]]
    }
    set nets [lsort -integer -decreasing -index 2 $nets]
    set nets [lsort -integer -decreasing -index 1 $nets]
    set order [lmap entry $nets {lindex $entry 0}]

    # Route, moving a net that fails to the front and starting again. The
    # route is fixed by the order, so an order seen before fails again.
    set saved $layout::shapes
    set seen {}
    for {set attempt 0} {$attempt < 2 * [llength $order] + 2} {incr attempt} {
        if {[dict exists $seen $order]} break
        dict set seen $order 1
        set layout::shapes $saved
        index_reset $reserved
        set failed ""
        foreach net $order {
            array unset route cache,*
            if {![route_net $net [dict get $by_net $net]]} {
                set failed $net
                break
            }
        }
        if {$failed eq ""} {
            return ""
        }
        set order [concat [list $failed] [lsearch -all -inline -not -exact $order $failed]]
    }
    set layout::shapes $saved
    return $failed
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

# Ring contacts so that no point of the ring strip is further than LU.d from one
proc layout::ring_ties {width risers} {
    variable g
    set site [dict get $g site_width]
    set ring [dict get $g ring_row]
    set pad [dict get $g pad_half]
    set half [expr {[dict get $g contact] / 2}]
    set reach [expr {[template::rule LU.d] - $pad - $site}]

    # Flat Metal1 over each contact, to stay clear of the connectors above
    set flat [expr {2 * [template::up [tcl::mathfunc::max [expr {$half + [template::rule M1.c1]}] \
        [expr {[template::rule_raw M1.d] * 1e6 / (4 * $half)}]]]}]
    set covered [expr {-[dict get $g tap_half]}]
    set last -$width
    while {$covered < $width + [dict get $g tap_half]} {
        # Try the sites next to a riser first, where the riser cuts the T track anyway
        set candidates {}
        for {set x [expr {(($covered + $reach - $site / 2) / $site) * $site + $site / 2}]} {$x >= $covered - $reach && $x > $last} {incr x -$site} {
            if {$x < $site / 2 || $x > $width - $site / 2} continue
            set nearest [tcl::mathfunc::min {*}[lmap riser $risers {expr {abs($riser - $x)}}]]
            lappend candidates [list $x $nearest]
        }
        set placed ""
        foreach candidate [lsort -integer -index 1 $candidates] {
            set x [lindex $candidate 0]
            set rect [list [expr {$x - $flat / 2}] [expr {$ring - $half}] [expr {$x + $flat / 2}] [expr {$ring + $half}]]
            if {![fits m1 $rect SUB]} continue
            add m1 {*}$rect SUB
            add psc [expr {$x - $half}] [expr {$ring - $half}] [expr {$x + $half}] [expr {$ring + $half}] SUB
            set placed $x
            break
        }
        if {$placed eq ""} {
            error "no ring contact fits within LU.d of x $covered"
        }
        set covered [expr {$placed + $reach}]
        set last $placed
    }
}

# Whole cell

# Plan a cell of two or more stages
proc layout::plan_multistage {netlist analysis width_floor} {
    variable g
    set stages [dict get $analysis stages]
    set ports [dict get $netlist ports]
    set site [dict get $g site_width]
    set half [expr {[dict get $g contact] / 2}]
    set row [dict get $g gate_row]
    set pad [dict get $g pad_half]
    dict set g strap_bottom [expr {[dict get $g gnd_rail_top] + [dict get $g m1_space]}]

    set stage_islands {}
    foreach output [lsort [dict keys $stages]] {
        dict set stage_islands $output [stage_islands [dict get $stages $output] $output $ports]
    }
    set inputs [lmap port $ports {expr {$port in {VDD GND SUB VBP} || [dict exists $stages $port] ? [continue] : $port}}]

    # Spread the stages half a site further apart each round when no order
    # routes, because close stages leave the channel too few free columns
    set reasons {}
    set orders [stage_orders $stage_islands 12]
    foreach {spread blocks} [concat {*}[lmap spread {0 0.5 1 1.5 2 3} {concat {*}[lmap order $orders {list $spread $order}]}]] {
        set extra {}
        set first 1
        foreach block $blocks {
            dict set extra [lindex $block 0] [expr {$first ? 0 : round($spread * $site)}]
            set first 0
        }
        for {set attempt 0} {$attempt < 40} {incr attempt} {
            reset
            set placed [place_blocks $blocks [dict get $g wall_clearance] $extra]

            # Risers from each diode pad to the drain connector
            set riser_xs {}
            foreach block $placed {
                set output [dict get $block output]
                set x [dict get [diode_pad $block] x]
                dict set riser_xs $output $x
                add m1 [expr {$x - $half}] [expr {$row + $pad}] [expr {$x + $half}] [dict get $g connector_top] $output
            }
            lassign [place_sources $stages $placed $riser_xs] pmos_right placement shift
            if {$pmos_right eq ""} {
                dict incr extra $placement $shift
                continue
            }
            set vbp_xs $placement
            break
        }
        if {$pmos_right eq ""} {
            lappend reasons "no source placement"
            continue
        }

        # Width of the cell
        set nmos_right [dict get [lindex $placed end] right]
        set to_last_gate [expr {[template::rule Cnt.c] + [dict get $g contact] + [dict get $g gate_to_contact]}]
        set need [tcl::mathfunc::max [expr {$nmos_right + [dict get $g wall_clearance]}] \
            [expr {$pmos_right + [dict get $g pmos_edge]}] \
            [expr {$pmos_right - $to_last_gate + [dict get $g pmos_gate_edge]}] $width_floor]
        set width [expr {(($need + $site - 1) / $site) * $site}]

        # Frame and devices below what was placed
        set upper $layout::shapes
        reset
        frame $width
        set layout::shapes [concat $layout::shapes $upper]
        foreach block $placed {
            draw_block $block
        }

        # Pad bars and pin landings
        set runs [pad_runs $placed]
        set reserved {}
        set landings {}
        foreach run $runs {
            set net [dict get [lindex $run 0] net]
            add m1 [expr {[dict get [lindex $run 0] x] - $pad}] [expr {$row - $pad}] \
                [expr {[dict get [lindex $run end] x] + $pad}] [expr {$row + $pad}] $net
        }
        set pins [concat $inputs [lmap port $ports {expr {[dict exists $stages $port] ? $port : [continue]}}]]
        set pin_rects {}
        foreach net $pins {
            set rects {}
            foreach run $runs {
                if {[dict get [lindex $run 0] net] eq $net} {
                    lappend rects [list [expr {[dict get [lindex $run 0] x] - $pad}] [expr {$row - $pad}] \
                        [expr {[dict get [lindex $run end] x] + $pad}] [expr {$row + $pad}]]
                }
            }
            if {![llength $rects]} {
                error "port $net of [dict get $netlist cell] reaches no gate pad"
            }
            dict set pin_rects $net $rects
        }

        # Ring contacts close enough for LU.d, placed before the tracks that would crowd them out
        ring_ties $width [dict values $riser_xs]

        # Jumper places beside the VBP contacts
        set jumper_xs [concat {*}[dict values $vbp_xs]]

        # Probe route, to find the columns that the nets leave free for pin landings
        set before $layout::shapes
        set failed [route_channel $runs $jumper_xs {}]
        if {$failed ne ""} {
            lappend reasons "net $failed does not route"
            continue
        }
        set crossings {}
        foreach net $pins {
            dict set crossings $net [landing_crossings $net [dict get $pin_rects $net]]
        }
        set layout::shapes $before

        # Landings first, each where the probe crossed the fewest other nets, then the route
        set reserved {}
        set points {}
        set bars {}
        set landed_rects {}
        set blocked ""
        foreach net $pins {
            set landing ""
            foreach candidate [dict get $crossings $net] {
                set landing [pin_landing $net [dict get $pin_rects $net] $reserved [list [lindex $candidate 0]]]
                if {$landing ne ""} break
            }
            if {$landing eq ""} {
                set blocked $net
                break
            }
            lassign $landing point stub track rect
            lappend reserved {*}$stub
            dict set points $net $point
            dict set bars $net [lrange [lindex $stub 0] 1 4]
            dict set landed_rects $net $rect
        }
        if {$blocked ne ""} {
            lappend reasons "pin $blocked has no free Metal2 landing on a site column"
            continue
        }
        # Each landing is one more pad of the run whose bar it stands on
        set landed_runs {}
        foreach run $runs {
            set net [dict get [lindex $run 0] net]
            set rect [list [expr {[dict get [lindex $run 0] x] - $pad}] [expr {$row - $pad}] \
                [expr {[dict get [lindex $run end] x] + $pad}] [expr {$row + $pad}]]
            if {[dict exists $landed_rects $net] && [dict get $landed_rects $net] eq $rect} {
                lappend run [dict create net $net x [dict get $points $net]]
            }
            lappend landed_runs $run
        }
        set failed [route_channel $landed_runs $jumper_xs $reserved]
        if {$failed ne ""} {
            lappend reasons "net $failed does not route beside the pin landings"
            continue
        }
        set landings {}
        dict for {net point} $points {
            if {$net in $inputs} {
                dict set landings $net $point
            }
            label $net m2 {*}[dict get $bars $net]
        }
        place_capacitors [dict get $analysis capacitors] $width
        pmos_to_sides $width
        ring_contacts $width
        return [dict create width $width landings $landings reserved $reserved]
    }
    error "cell [dict get $netlist cell]: no stage order routes; reasons: [join [lsort -unique $reasons] {, }]"
}

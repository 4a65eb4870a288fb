# Single-stage planner

# Plan a cell made of one or more stages
proc layout::plan_stages {netlist analysis width_floor} {
    variable g
    set stages [dict get $analysis stages]
    if {[dict size $stages] != 1} {
        return [plan_multistage $netlist $analysis $width_floor]
    }
    foreach device [dict get $analysis capacitors] {
        error "capacitor [dict get $device name]: a VBP capacitor is placed only in a cell of several stages"
    }
    set output [lindex [dict keys $stages] 0]
    set stage [dict get $stages $output]
    set ports [dict get $netlist ports]
    set candidates [stage_candidates $stage $output $ports]
    set site [dict get $g site_width]
    set pmos_width [pmos_group_width [dict get $stage source]]
    set reasons {}
    foreach extra {0 1 2 3} {
        foreach islands $candidates {
            set nmos_width [islands_width $islands]
            set need [tcl::mathfunc::max [expr {$nmos_width + 2 * [dict get $g wall_clearance]}] \
                [expr {$pmos_width + 2 * [dict get $g pmos_edge]}] $width_floor]
            set sites [expr {($need + $site - 1) / $site + $extra}]
            set width [expr {$sites * $site}]
            set slack [expr {$width - 2 * [dict get $g wall_clearance] - $nmos_width}]
            set centre [expr {[dict get $g wall_clearance] + ($slack / 2) / 5 * 5}]
            foreach offset {0 40 -40 80 -80 120 -120 160 -160 200 -200 240 -240} {
                set start [expr {$centre + $offset}]
                if {$start < [dict get $g wall_clearance] || $start + $nmos_width > $width - [dict get $g wall_clearance]} continue
                # Pin landings under the pad row's upper Metal3 track, then its lower one
                foreach tracks [list [lreverse [lmap landing [dict get $g landings] {lindex $landing 0}]] {}] {
                    if {[catch {route_stage $netlist $output $stage $islands $start $width $tracks} result]} {
                        lappend reasons $result
                        continue
                    }
                    return $result
                }
            }
        }
    }
    error "cell [dict get $netlist cell]: no placement routes; first reason: [lindex $reasons 0]"
}

# Candidate island lists for one stage
proc layout::stage_candidates {stage output ports} {
    set fingers {}
    foreach device [dict get $stage pulldown] {
        lappend fingers {*}[fingers $device]
    }
    set diode [fingers [dict get $stage diode]]

    # Internal nodes appear once and join two fingers
    set count {}
    foreach finger $fingers {
        dict incr count [dict get $finger drain]
        dict incr count [dict get $finger source]
    }
    set internal {}
    dict for {node number} $count {
        if {$node ni $ports && $node ne $output && $node ne "GND" && $number == 2} {
            lappend internal $node
        }
    }

    # Group fingers of equal width
    set groups {}
    foreach finger $fingers {
        dict lappend groups [dict get $finger w] $finger
    }
    set network_options {{}}
    dict for {width group} $groups {
        set trails [trails $group]
        if {![llength $trails]} {
            error "stage $output: the pull-down fingers of width $width nm have no single Euler path"
        }
        set next {}
        foreach option $network_options {
            foreach trail $trails {
                lappend next [concat $option [list [list $trail [contacted $trail $internal]]]]
            }
        }
        set network_options $next
    }

    # Diode sharing an end column of a one-island network first, because
    # the shared column saves a contact and the gap between two actives
    set diode_trails [trails $diode]
    set candidates {}
    foreach option $network_options {
        if {[llength $option] != 1} continue
        set trail [lindex $option 0 0]
        foreach path [list $trail [lreverse $trail]] {
            foreach diode_path [concat $diode_trails [lmap trail $diode_trails {lreverse $trail}]] {
                if {[lindex $diode_path 0] ne [lindex $path end]} continue
                set merged [concat $path [lrange $diode_path 1 end]]
                lappend candidates [list [list $merged [contacted $merged $internal]]]
            }
        }
    }

    # Diode island on either side, in either direction
    foreach option $network_options {
        foreach trail $diode_trails {
            set island [list $trail [contacted $trail {}]]
            lappend candidates [concat $option [list $island]]
            lappend candidates [concat [list $island] $option]
        }
    }
    return $candidates
}

# Route one single-stage cell for a given island order and position
proc layout::route_stage {netlist output stage islands start width {tracks {}}} {
    variable g
    dict set g cell_width $width
    reset
    frame $width
    set placed [draw_islands $islands $start]
    set columns [dict get $placed columns]
    set gates [dict get $placed gates]
    set column_rects [draw_columns $columns $gates $output]
    set pads [draw_gates $gates $columns $output]
    set out_vias [output_vias $pads $columns $column_rects $output]
    set run_rects [input_runs $pads $output]
    lassign [stage_landings $pads $run_rects $output $tracks] landings reserved
    bridge_inputs $run_rects $reserved
    set riser_xs [output_risers $output $out_vias $reserved]
    draw_source [dict get $stage source] $output $riser_xs $width
    return [dict create width $width landings $landings reserved $reserved]
}

# Place the islands and draw their actives
proc layout::draw_islands {islands start} {
    set placed [place_islands $islands $start]
    foreach active [dict get $placed actives] {
        add ndiff {*}$active
    }
    return $placed
}

# Draw the contact columns and return the Metal1 of each by its x
proc layout::draw_columns {columns gates output} {
    set diode_columns {}
    foreach gate $gates {
        if {![dict get $gate diode]} continue
        foreach column [neighbours $gate $columns] {
            if {$column ne "" && [dict get $column net] eq $output} {
                lappend diode_columns [dict get $column x]
            }
        }
    }
    set column_rects {}
    foreach column $columns {
        set net [dict get $column net]
        if {$net ne "GND" && $net ne $output} {
            error "node $net needs a route inside the NMOS band"
        }
        set rect [nmos_column $column [expr {[dict get $column x] in $diode_columns}]]
        dict set column_rects [dict get $column x] $rect
        if {$net eq "GND"} {
            add m1 {*}$rect GND
        }
    }
    return $column_rects
}

# Draw the gates, their pads and the diode link, and return the pads in x order
proc layout::draw_gates {gates columns output} {
    variable g
    set half [expr {[dict get $g contact] / 2}]
    set pad [dict get $g pad_half]
    set poly_pad [dict get $g poly_pad_half]
    set row [dict get $g gate_row]
    set m1_space [dict get $g m1_space]
    set pads {}
    foreach gate $gates {
        set x [dict get $gate x]
        set bottom [expr {[active_top [dict get $gate w]] - [dict get $gate w]}]
        add poly [dict get $gate left] [expr {$bottom - [dict get $g endcap]}] [dict get $gate right] $row [dict get $gate net]
        set pad_x $x
        set link ""
        if {[dict get $gate diode]} {
            lassign [neighbours $gate $columns] left right
            if {$left ne "" && [dict get $left net] eq $output} {
                set near $left
                set far $right
            } else {
                set near $right
                set far $left
            }
            set gap [expr {abs([dict get $gate x] - [dict get $far x]) - $half}]
            set shift [tcl::mathfunc::max 0 [expr {$m1_space + $pad - $gap}]]
            set side [expr {[dict get $near x] > $x ? 1 : -1}]
            set pad_x [expr {$x + $side * $shift}]
            set link $near
        }
        add poly [expr {$pad_x - $poly_pad}] [expr {$row - $poly_pad}] [expr {$pad_x + $poly_pad}] [expr {$row + $poly_pad}] [dict get $gate net]
        add poly [tcl::mathfunc::min [dict get $gate left] $pad_x] [expr {$row - $half}] \
            [tcl::mathfunc::max [dict get $gate right] $pad_x] [expr {$row + $half}] [dict get $gate net]
        add pc [expr {$pad_x - $half}] [expr {$row - $half}] [expr {$pad_x + $half}] [expr {$row + $half}] [dict get $gate net]
        lappend pads [list [dict get $gate net] $pad_x $link]
    }
    return [lsort -integer -index 1 $pads]
}

# Take the output's drain columns to a via, at the column top or through
# the diode pad, and return the vias
proc layout::output_vias {pads columns column_rects output} {
    variable g
    set half [expr {[dict get $g contact] / 2}]
    set pad [dict get $g pad_half]
    set row [dict get $g gate_row]
    set via_half [expr {[dict get $g via_size] / 2}]
    set m1_long [expr {[dict get $g via_m1_long] / 2}]
    set m1_short [expr {[dict get $g via_m1_short] / 2}]
    set out_vias {}
    set linked {}
    foreach entry $pads {
        lassign $entry net pad_x link
        if {$link ne ""} {
            lappend linked [dict get $link x]
            set column_x [dict get $link x]
            set rect [dict get $column_rects $column_x]
            lassign [link_span $column_x $pad_x] link_left link_right
            add m1 $link_left [lindex $rect 1] $link_right [expr {$row - $pad}] $output
            add m1 [expr {$pad_x - $pad}] [expr {$row - $pad}] [expr {$pad_x + $pad}] [expr {$row + $pad}] $output
            add v1 [expr {$pad_x - $via_half}] [expr {$row - $via_half}] [expr {$pad_x + $via_half}] [expr {$row + $via_half}] $output
            lappend out_vias [list $pad_x $row]
        }
    }
    foreach column $columns {
        if {[dict get $column net] ne $output || [dict get $column x] in $linked} continue
        set x [dict get $column x]
        set rect [dict get $column_rects $x]
        set top [dict get $g column_top]
        set y [expr {$top - $m1_short}]
        add m1 [expr {$x - $half}] [lindex $rect 1] [expr {$x + $half}] $top $output
        add m1 [expr {$x - $m1_long}] [expr {$top - 2 * $m1_short}] [expr {$x + $m1_long}] $top $output
        add v1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}] $output
        lappend out_vias [list $x $y]
    }
    return $out_vias
}

# Draw the input runs along the pad row and return each run's net and bar
proc layout::input_runs {pads output} {
    variable g
    set pad [dict get $g pad_half]
    set row [dict get $g gate_row]
    set runs {}
    set current ""
    foreach entry $pads {
        lassign $entry net pad_x link
        if {$net eq $output} {
            set current ""
            continue
        }
        if {$current ne "" && [lindex $current 0] eq $net} {
            lset current 2 $pad_x
            lset runs end $current
        } else {
            set current [list $net $pad_x $pad_x]
            lappend runs $current
        }
    }
    set run_rects {}
    foreach run $runs {
        lassign $run net first last
        set rect [list [expr {$first - $pad}] [expr {$row - $pad}] [expr {$last + $pad}] [expr {$row + $pad}]]
        add m1 {*}$rect $net
        lappend run_rects [list $net $rect]
    }
    return $run_rects
}

# Land every input and the output, before any other Metal2, and return
# the input landings and the reserved Metal2
proc layout::stage_landings {pads run_rects output tracks} {
    variable g
    set pad [dict get $g pad_half]
    set row [dict get $g gate_row]
    set reserved {}
    set landings {}
    set pin_rects {}
    foreach entry $run_rects {
        dict lappend pin_rects [lindex $entry 0] [lindex $entry 1]
    }
    foreach entry $pads {
        lassign $entry net pad_x link
        if {$link ne ""} {
            dict lappend pin_rects $output [list [expr {$pad_x - $pad}] [expr {$row - $pad}] [expr {$pad_x + $pad}] [expr {$row + $pad}]]
        }
    }
    if {![dict exists $pin_rects $output]} {
        error "pin $output has no pad-row Metal1 for its landing"
    }
    dict for {net rects} $pin_rects {
        set landing [pin_landing $net $rects $reserved {} $tracks]
        if {$landing eq ""} {
            error "pin $net has no free Metal2 landing on a site column"
        }
        lassign $landing point stub
        lappend reserved {*}$stub
        if {$net ne $output} {
            dict set landings $net $point
        }
        label $net m2 {*}[lrange [lindex $stub 0] 1 4]
    }
    return [list $landings $reserved]
}

# Bridge each input that has bars on both sides of the output
proc layout::bridge_inputs {run_rects reserved} {
    set by_net {}
    foreach entry $run_rects {
        dict lappend by_net [lindex $entry 0] [lindex $entry 1]
    }
    dict for {net rects} $by_net {
        if {[llength $rects] < 2} continue
        set points {}
        foreach rect $rects {
            set point [access_point $net $rect $reserved]
            if {$point eq ""} {
                error "input $net has no free Metal2 access on its pad row"
            }
            lappend points $point
        }
        bridge $net $points $reserved
    }
}

# Raise each output via to the ring row and return the riser columns
proc layout::output_risers {output out_vias reserved} {
    set riser_xs {}
    foreach via $out_vias {
        lassign $via x y
        set riser [riser $output $x $y $reserved]
        if {$riser eq ""} {
            error "output $output at x $x has no free riser"
        }
        lappend riser_xs $riser
    }
    return $riser_xs
}

# Candidate starts of the MP_SRC. Centre it first, then put a drain column
# over each riser, so that the drain connector can leave the gate free for
# the VBP contact.
proc layout::source_starts {device output riser_xs width} {
    set pmos_width [pmos_group_width $device]
    set saved_shapes $layout::shapes
    set starts [list [expr {(($width - $pmos_width) / 2) / 5 * 5}]]
    foreach flip {0 1} {
        set trial [pmos_row [list [list $device $flip]] 0]
        set layout::shapes $saved_shapes
        foreach column [dict get $trial columns] {
            if {[dict get $column net] ne $output} continue
            foreach riser $riser_xs {
                lappend starts [template::down [expr {$riser - [dict get $column x]}]]
            }
        }
    }
    return $starts
}

# Draw the MP_SRC, its drain connector and the VBP contact, then the side
# margins and the ring contacts
proc layout::draw_source {device output riser_xs width} {
    variable g
    set m1_short [expr {[dict get $g via_m1_short] / 2}]
    set pmos_width [pmos_group_width $device]
    set saved_shapes $layout::shapes
    set starts [source_starts $device $output $riser_xs $width]

    # Keep each end gate's pSD enclosure half a pSD space inside the cell
    set to_end_gate [expr {[template::rule Cnt.c] + [dict get $g contact] + [dict get $g gate_to_contact]}]
    set edge [tcl::mathfunc::max [dict get $g pmos_edge] [expr {[dict get $g pmos_gate_edge] - $to_end_gate}]]
    set first $edge
    set last [expr {$width - $edge - $pmos_width}]
    set tried {}
    foreach pmos_start $starts {
        if {$pmos_start in $tried || ($pmos_start != [lindex $starts 0] && ($pmos_start < $first || $pmos_start > $last))} continue
        lappend tried $pmos_start
        foreach flip {0 1} {
            set layout::shapes $saved_shapes
            set row_plan [pmos_row [list [list $device $flip]] $pmos_start]
            set drains [pmos_wiring $row_plan [list $output]]
            set xs [concat [dict get $drains $output] $riser_xs]
            set low [expr {[tcl::mathfunc::min {*}$xs] - $m1_short}]
            set high [expr {[tcl::mathfunc::max {*}$xs] + $m1_short}]
            set connector [list $low [dict get $g connector_bottom] $high [dict get $g connector_top]]
            if {![fits m1 $connector $output]} continue
            add m1 {*}$connector $output
            if {[vbp_contact $row_plan] ne ""} {
                pmos_to_sides $width
                ring_contacts $width
                return
            }
        }
    }
    set layout::shapes $saved_shapes
    error "no room for the VBP contact beside the drain connector"
}

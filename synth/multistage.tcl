# Multi-stage planner

# Plan a cell of two or more stages
proc layout::plan_multistage {netlist analysis width_floor} {
    variable g
    set stages [dict get $analysis stages]
    set ports [dict get $netlist ports]
    set site [dict get $g site_width]
    dict set g strap_bottom [expr {[dict get $g gnd_rail_top] + [dict get $g m1_space]}]

    set stage_islands {}
    foreach output [lsort [dict keys $stages]] {
        dict set stage_islands $output [stage_islands [dict get $stages $output] $output $ports]
    }
    set inputs [lmap port $ports {expr {$port in {VDD GND SUB VBP} || [dict exists $stages $port] ? [continue] : $port}}]
    dict set g clock_nets [clock_nets $stages $ports]
    set pins [concat $inputs [lmap port $ports {expr {[dict exists $stages $port] ? $port : [continue]}}]]

    # Spread the stages half a site further apart each round when no order
    # routes, because close stages leave the channel too few free columns.
    # A net that fails to route moves the orders that keep its stages'
    # neighbours to the back. Every spread is tried first on orders that fit
    # between a block's tap columns, and only then on wider ones.
    set reasons {}
    variable stage_spreads
    lassign [stage_orders $stage_islands 12] orders scored
    set rounds {}
    foreach bounded {1 0} {
        foreach spread $stage_spreads {
            lappend rounds [list $spread $bounded]
        }
    }
    set tried 0
    set avoid {}
    set queue {}
    while {[llength $queue] || [llength $rounds]} {
        if {![llength $queue]} {
            set rounds [lassign $rounds round]
            lassign $round spread bounded
            set queue [rerank_orders $orders $avoid]
        }
        set queue [lassign $queue entry]
        set blocks [lindex $entry 0]
        incr tried
        set extra {}
        set first 1
        foreach block $blocks {
            dict set extra [lindex $block 0] [expr {$first ? 0 : round($spread * $site)}]
            set first 0
        }
        set placement [place_stages $stages $blocks $extra]
        if {![llength $placement]} {
            lappend reasons "no source placement"
            continue
        }
        lassign $placement placed riser_xs vbp_xs pmos_right
        set width [cell_width $placed $pmos_right $width_floor]
        # An order is not counted as tried where its width keeps it out of
        # the round: one that fits was tried at this spread in the first rounds
        set within [expr {$width <= [dict get $g max_cell_width]}]
        if {$bounded && !$within} {
            lappend reasons "the order is [expr {$width / $site}] sites wide, over the\
                [expr {[dict get $g max_cell_width] / $site}] that fit between a block's tap columns"
            incr tried -1
            continue
        }
        if {!$bounded && $within} {
            incr tried -1
            continue
        }
        dict set g cell_width $width
        draw_stages $placed $width

        # Pad bars and pin landings
        set runs [pad_runs $placed]
        foreach run $runs {
            add m1 {*}[run_bar $run] [dict get [lindex $run 0] net]
        }
        set pin_rects [pin_bars $netlist $pins $runs]

        # Ring contacts close enough for LU.d, placed before the tracks that would crowd them out
        ring_ties $width [dict values $riser_xs]

        # Jumper places beside the VBP contacts
        set jumper_xs [concat {*}[dict values $vbp_xs]]

        # Probe route, to find the columns that the nets leave free for pin landings
        lassign [probe_crossings $runs $jumper_xs $pins $pin_rects] failed crossings
        if {$failed ne ""} {
            lappend reasons "net $failed does not route"
            set queue [avoid_net $queue avoid $entry $failed]
            continue
        }

        # Landings first, each where the probe crossed the fewest other nets, then the route
        set landed [land_pins $pins $pin_rects $crossings]
        if {[dict get $landed blocked] ne ""} {
            lappend reasons "pin [dict get $landed blocked] has no free Metal2 landing on a site column"
            continue
        }
        set reserved [dict get $landed reserved]
        set failed [route_channel [landed_runs $runs $landed] $jumper_xs $reserved]
        if {$failed ne ""} {
            lappend reasons "net $failed does not route beside the pin landings"
            set queue [avoid_net $queue avoid $entry $failed]
            continue
        }

        # A net's route may pass its own landing closer than the layer's
        # space; the gap is filled, or the order fails
        set failed ""
        foreach layer {m1 m2} {
            set failed [close_gaps $layer $reserved]
            if {$failed ne ""} {
                lappend reasons "net $failed leaves a gap under the [string toupper $layer] space that cannot be filled"
                break
            }
        }
        if {$failed ne ""} {
            set queue [avoid_net $queue avoid $entry $failed]
            continue
        }
        set landings [label_pins $inputs $landed]
        place_capacitors [dict get $analysis capacitors] $width
        pmos_to_sides $width
        ring_contacts $width
        return [dict create width $width landings $landings reserved $reserved orders_scored $scored \
            orders_tried $tried]
    }
    error "cell [dict get $netlist cell]: no stage order routes; reasons: [join [lsort -unique $reasons] {, }]"
}

# Avoid the neighbours of a failed net's stages, and rank the orders still to try by them
proc layout::avoid_net {queue avoidVar entry net} {
    upvar 1 $avoidVar avoid
    foreach pair [failed_pairs {*}$entry $net] {
        if {$pair ni $avoid} {
            lappend avoid $pair
        }
    }
    return [rerank_orders $queue $avoid]
}

# Place the blocks and their sources, and return the blocks, the riser and
# VBP jumper places and the right edge of the PMOS. A stage whose source
# does not fit moves its NMOS right and all is placed again, 40 times at
# most, after which nothing is returned.
proc layout::place_stages {stages blocks extra} {
    variable g
    set half [expr {[dict get $g contact] / 2}]
    set row [dict get $g gate_row]
    set pad [dict get $g pad_half]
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
        return [list $placed $riser_xs $placement $pmos_right]
    }
    return {}
}

# Width of the cell in whole sites
proc layout::cell_width {placed pmos_right width_floor} {
    variable g
    set site [dict get $g site_width]
    set nmos_right [dict get [lindex $placed end] right]
    set to_last_gate [expr {[template::rule Cnt.c] + [dict get $g contact] + [dict get $g gate_to_contact]}]
    set need [tcl::mathfunc::max [expr {$nmos_right + [dict get $g wall_clearance]}] \
        [expr {$pmos_right + [dict get $g pmos_edge]}] \
        [expr {$pmos_right - $to_last_gate + [dict get $g pmos_gate_edge]}] $width_floor]
    return [expr {(($need + $site - 1) / $site) * $site}]
}

# Draw the frame and the NMOS blocks below what was placed
proc layout::draw_stages {placed width} {
    set upper $layout::shapes
    reset
    frame $width
    set layout::shapes [concat $layout::shapes $upper]
    foreach block $placed {
        draw_block $block
    }
}

# Metal1 bar of a pad run
proc layout::run_bar {run} {
    variable g
    set row [dict get $g gate_row]
    set pad [dict get $g pad_half]
    return [list [expr {[dict get [lindex $run 0] x] - $pad}] [expr {$row - $pad}] \
        [expr {[dict get [lindex $run end] x] + $pad}] [expr {$row + $pad}]]
}

# Collect the pad bars of each pin
proc layout::pin_bars {netlist pins runs} {
    set pin_rects {}
    foreach net $pins {
        set rects {}
        foreach run $runs {
            if {[dict get [lindex $run 0] net] eq $net} {
                lappend rects [run_bar $run]
            }
        }
        if {![llength $rects]} {
            error "port $net of [dict get $netlist cell] reaches no gate pad"
        }
        dict set pin_rects $net $rects
    }
    return $pin_rects
}

# Route the channel without landings, count the other nets beside each
# landing place, and take the route back. Returns the net that failed, or
# "" and the crossings of each pin.
proc layout::probe_crossings {runs jumper_xs pins pin_rects} {
    set before $layout::shapes
    set failed [route_channel $runs $jumper_xs {}]
    if {$failed ne ""} {
        return [list $failed {}]
    }
    set crossings {}
    foreach net $pins {
        dict set crossings $net [landing_crossings $net [dict get $pin_rects $net]]
    }
    set layout::shapes $before
    return [list "" $crossings]
}

# Land each pin at the first free place in the order of its crossings. The
# result names the pin that found none as blocked.
proc layout::land_pins {pins pin_rects crossings} {
    set reserved {}
    set points {}
    set bars {}
    set landed_rects {}
    foreach net $pins {
        set landing ""
        foreach candidate [dict get $crossings $net] {
            set landing [pin_landing $net [dict get $pin_rects $net] $reserved [list [lindex $candidate 0]]]
            if {$landing ne ""} break
        }
        if {$landing eq ""} {
            return [dict create blocked $net]
        }
        lassign $landing point stub track rect
        lappend reserved {*}$stub
        dict set points $net $point
        dict set bars $net [lrange [lindex $stub 0] 1 4]
        dict set landed_rects $net $rect
    }
    return [dict create blocked "" reserved $reserved points $points bars $bars rects $landed_rects]
}

# Add each landing as one more pad of the run whose bar it stands on
proc layout::landed_runs {runs landed} {
    set points [dict get $landed points]
    set landed_rects [dict get $landed rects]
    set result {}
    foreach run $runs {
        set net [dict get [lindex $run 0] net]
        if {[dict exists $landed_rects $net] && [dict get $landed_rects $net] eq [run_bar $run]} {
            lappend run [dict create net $net x [dict get $points $net]]
        }
        lappend result $run
    }
    return $result
}

# Label every pin on its landing and return the landings of the inputs
proc layout::label_pins {inputs landed} {
    set bars [dict get $landed bars]
    set landings {}
    dict for {net point} [dict get $landed points] {
        if {$net in $inputs} {
            dict set landings $net $point
        }
        label $net m2 {*}[dict get $bars $net]
    }
    return $landings
}

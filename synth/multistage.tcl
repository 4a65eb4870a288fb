# Multi-stage planner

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

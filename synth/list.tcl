# Device-list planner

# Plan a cell on the device-list path
proc layout::plan_list {netlist analysis width_floor} {
    variable g
    set nmos {}
    set pmos {}
    foreach device [dict get $analysis devices] {
        if {[dict get $device type] eq "nmos"} {
            lappend nmos $device
        } else {
            lappend pmos $device
        }
    }
    set grid [dict get $g grid]
    set site [dict get $g site_width]
    set clearance [dict get $g wall_clearance]

    # PMOS order that shares the most columns
    set chain [pmos_order $pmos]
    lassign [chain_width $chain] pmos_width gate_span

    # NMOS islands from the Euler trails of each finger width
    set candidates {{}}
    set nmos_width 0
    if {[llength $nmos]} {
        set candidates [list_islands $nmos]
        set nmos_width [tcl::mathfunc::min {*}[lmap islands $candidates {islands_width $islands}]]
    }

    # Make room for each band that holds devices, and one site at least
    set need [tcl::mathfunc::max $site $width_floor]
    if {[llength $pmos]} {
        set need [tcl::mathfunc::max $need [expr {$pmos_width + 2 * [dict get $g pmos_edge]}] \
            [expr {$gate_span + 2 * [dict get $g pmos_gate_edge]}]]
    }
    if {[llength $nmos]} {
        set need [tcl::mathfunc::max $need [expr {$nmos_width + 2 * $clearance}]]
    }
    set width [expr {(($need + $site - 1) / $site) * $site}]
    set pmos_start [expr {(($width - $pmos_width) / 2) / $grid * $grid}]
    set connector_nets {}
    foreach device $pmos {
        if {"VBP" in [list [dict get $device source] [dict get $device drain]]} {
            set connector_nets VBP
        }
    }

    # Try each island order at a few offsets from the centre
    set reasons {}
    foreach islands $candidates {
        set starts {0}
        if {[llength $islands]} {
            set island_width [islands_width $islands]
            set slack [expr {$width - 2 * $clearance - $island_width}]
            set centre [expr {$clearance + ($slack / 2) / $grid * $grid}]
            set starts {}
            foreach offset {0 1 -1 2 -2 3 -3 4 -4} {
                set start [expr {$centre + $offset * $site / 2}]
                if {$start < $clearance || $start + $island_width > $width - $clearance} continue
                lappend starts $start
            }
        }
        foreach start $starts {
            reset
            frame $width
            set routed [list landings {} reserved {}]
            if {[llength $islands]} {
                if {[catch {list_nmos $netlist $islands $start $width} routed]} {
                    lappend reasons $routed
                    continue
                }
            }
            set row_plan [pmos_chain $chain $pmos_start]
            set drains [pmos_wiring $row_plan $connector_nets]
            if {[llength [dict get $row_plan gates]]} {
                set contact_x [vbp_contact $row_plan]
                if {$contact_x eq ""} {
                    lappend reasons "no room for the VBP contact"
                    continue
                }
                if {[dict exists $drains VBP] && ![vbp_connector [dict get $drains VBP] $contact_x]} {
                    lappend reasons "VBP: the drain connector under the PMOS band is blocked"
                    continue
                }
            }
            ring_contacts $width
            return [dict create width $width landings [dict get $routed landings] reserved [dict get $routed reserved]]
        }
    }
    if {[llength $reasons] == 1} {
        error [lindex $reasons 0]
    }
    error "cell [dict get $netlist cell]: no placement routes; first reason: [lindex $reasons 0]"
}

# Candidate island lists for the NMOS devices of the device-list path
proc layout::list_islands {devices {limit 16}} {
    set groups {}
    foreach device $devices {
        foreach finger [fingers $device] {
            dict lappend groups [dict get $finger w] $finger
        }
    }
    set options {{}}
    dict for {width group} $groups {
        set trails [trails $group]
        if {![llength $trails]} {
            set names [lsort -unique [lmap finger $group {lindex [split [dict get $finger name] .] 0}]]
            error "NMOS devices [join $names {, }] of finger width $width nm share no single diffusion"
        }
        set next {}
        foreach option $options {
            foreach trail $trails {
                if {[llength $next] < $limit} {
                    lappend next [concat $option [list [list $trail [contacted $trail {}]]]]
                }
            }
        }
        set options $next
    }
    return $options
}

# Route the NMOS band of the device-list path: GND, diode-connected gates and VBP
proc layout::list_nmos {netlist islands start width} {
    variable g
    set ports [dict get $netlist ports]
    set half [expr {[dict get $g contact] / 2}]
    set pad [dict get $g pad_half]
    set poly_pad [dict get $g poly_pad_half]
    set row [dict get $g gate_row]
    set via_half [expr {[dict get $g via_size] / 2}]
    set m1_long [expr {[dict get $g via_m1_long] / 2}]
    set m1_short [expr {[dict get $g via_m1_short] / 2}]
    set m2_half [expr {[dict get $g m2_width] / 2}]
    set m2_long [expr {[dict get $g via_m2_long] / 2}]
    set column_top [dict get $g column_top]

    set placed [place_islands $islands $start]
    foreach active [dict get $placed actives] {
        add ndiff {*}$active
    }
    set columns [dict get $placed columns]
    set gates [dict get $placed gates]

    # Gates by net
    set gate_nets {}
    foreach gate $gates {
        dict lappend gate_nets [dict get $gate net] $gate
    }

    # Contact columns: GND to the rail, diode drains up to the pad row, VBP to a via
    set pads {}
    set vbp_vias {}
    foreach column $columns {
        set net [dict get $column net]
        set x [dict get $column x]
        if {$net eq "GND"} {
            add m1 {*}[nmos_column $column] GND
        } elseif {[dict exists $gate_nets $net]} {
            set rect [nmos_column $column 1]
            add m1 [expr {$x - $half}] [lindex $rect 1] [expr {$x + $half}] [expr {$row - $pad}] $net
            dict lappend pads $net $x
        } elseif {$net eq "VBP"} {
            set rect [nmos_column $column]
            set y [expr {$column_top - $m1_short}]
            add m1 [expr {$x - $half}] [lindex $rect 1] [expr {$x + $half}] $column_top VBP
            add m1 [expr {$x - $m1_long}] [expr {$column_top - 2 * $m1_short}] [expr {$x + $m1_long}] $column_top VBP
            add v1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}] VBP
            lappend vbp_vias [list $x $y]
        } else {
            error "net $net: an NMOS drain that is neither GND, VBP nor a diode has no route on the device-list path"
        }
    }

    # Gate poly, one bar per net along the pad row, and its contacts
    dict for {net list} $gate_nets {
        if {![dict exists $pads $net]} {
            if {$net ni $ports} {
                error "net $net: an NMOS gate that no diode or port drives"
            }
            dict set pads $net [list [dict get [lindex $list 0] x]]
        }
        set lefts {}
        set rights {}
        foreach gate $list {
            set bottom [expr {[active_top [dict get $gate w]] - [dict get $gate w]}]
            add poly [dict get $gate left] [expr {$bottom - [dict get $g endcap]}] [dict get $gate right] $row $net
            lappend lefts [dict get $gate left]
            lappend rights [dict get $gate right]
        }
        foreach x [dict get $pads $net] {
            lappend lefts [expr {$x - $poly_pad}]
            lappend rights [expr {$x + $poly_pad}]
        }
        set bar [list [tcl::mathfunc::min {*}$lefts] [expr {$row - $poly_pad}] [tcl::mathfunc::max {*}$rights] [expr {$row + $poly_pad}]]
        if {![fits poly $bar $net]} {
            error "net $net: its gate bar on the pad row runs into other poly"
        }
        add poly {*}$bar $net
        foreach x [dict get $pads $net] {
            add pc [expr {$x - $half}] [expr {$row - $half}] [expr {$x + $half}] [expr {$row + $half}] $net
        }
    }

    # Pad-row Metal1 of each gate net
    set reserved {}
    set landings {}
    dict for {net xs} $pads {
        set rect [list [expr {[tcl::mathfunc::min {*}$xs] - $pad}] [expr {$row - $pad}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $pad}] [expr {$row + $pad}]]
        if {![fits m1 $rect $net]} {
            error "net $net: its pad row Metal1 runs into another net"
        }
        add m1 {*}$rect $net
        if {$net ni $ports} continue

        # Metal2 landing over the pin
        set landing [pin_landing $net [list $rect] $reserved]
        if {$landing eq ""} {
            error "pin $net has no free Metal2 landing on a site column"
        }
        lassign $landing point stub
        lappend reserved {*}$stub
        dict set landings $net $point
        label $net m2 {*}[lrange [lindex $stub 0] 1 4]
    }

    # VBP drains up to the Metal2 track
    foreach via $vbp_vias {
        if {![vbp_riser {*}$via $reserved]} {
            error "net VBP: the NMOS drain at x [lindex $via 0] has no free Metal2 path to the VBP track"
        }
    }
    return [dict create landings $landings reserved $reserved]
}

# Join the PMOS drains on VBP to the VBP contact under the PMOS band
proc layout::vbp_connector {xs contact_x} {
    variable g
    set half [expr {[dict get $g contact] / 2}]
    set low [expr {[tcl::mathfunc::min $contact_x {*}$xs] - $half}]
    set high [expr {[tcl::mathfunc::max $contact_x {*}$xs] + $half}]
    set rect [list $low [dict get $g connector_bottom] $high [dict get $g connector_top]]
    if {![fits m1 $rect VBP]} {
        return 0
    }
    add m1 {*}$rect VBP
    return 1
}

# Metal2 from a via up to the bottom of the VBP track, jogging sideways if needed
proc layout::vbp_riser {x y reserved} {
    variable g
    set m2_half [expr {[dict get $g m2_width] / 2}]
    set m2_long [expr {[dict get $g via_m2_long] / 2}]
    set track [expr {[dict get $g vbp_y] - [dict get $g vbp_half]}]
    set offsets {0}
    for {set step [dict get $g site_width]} {$step <= 2 * [dict get $g site_width]} {incr step [dict get $g site_width]} {
        lappend offsets $step -$step
    }
    foreach offset $offsets {
        set column [expr {$x + $offset}]
        set jog [list [expr {[tcl::mathfunc::min $x $column] - $m2_long}] [expr {$y - $m2_half}] \
            [expr {[tcl::mathfunc::max $x $column] + $m2_long}] [expr {$y + $m2_half}]]
        set vertical [list [expr {$column - $m2_half}] [expr {$y - $m2_long}] [expr {$column + $m2_half}] $track]
        if {![fits m2 $jog VBP $reserved] || ![fits m2 $vertical VBP $reserved]} continue
        add m2 {*}$jog VBP
        add m2 {*}$vertical VBP
        return 1
    }
    return 0
}

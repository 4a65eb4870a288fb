# Row template of the csl library
#
# Every length is in integer nanometres. Values that a kit rule sets are
# derived from the rule table, so a raised rule moves the row. The few
# fixed numbers below are choices of the library, not kit rules.

namespace eval template {
    variable rules {}
    variable geometry {}

    # Library choices
    variable choices {
        grid             5
        site_width       480
        row_height       5040
        track_pitch      420
        track_offset     210
        rail_half        220
        gnd_rail_y       840
        gnd_rail_half    150
        vbp_half         140
        nmos_finger_max  1680
        pmos_finger_max  800
        tap_sites        4
    }
}

# Look up one kit rule in nanometres
proc template::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "rule $name is missing from the rule table"
    }
    return [expr {round([dict get $rules $name] * 1000)}]
}

# Look up one kit rule as the table gives it (areas stay in um^2)
proc template::rule_raw {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "rule $name is missing from the rule table"
    }
    return [dict get $rules $name]
}

# Round up to the manufacturing grid
proc template::up {value} {
    variable choices
    set grid [dict get $choices grid]
    return [expr {int(ceil(double($value) / $grid)) * $grid}]
}

proc template::down {value} {
    variable choices
    set grid [dict get $choices grid]
    return [expr {int(floor(double($value) / $grid)) * $grid}]
}

proc template::max {args} {
    return [tcl::mathfunc::max {*}$args]
}

# Derive the row from a rule dict (values in um)
proc template::derive {rule_dict {overrides {}}} {
    variable rules
    variable choices
    variable geometry
    set rules $rule_dict
    set g [dict merge $choices $overrides]

    set contact [rule Cnt.a]
    set contact_space [rule Cnt.b]
    set diff_enclosure [rule Cnt.c]
    set poly_enclosure [rule Cnt.d]
    set poly_contact_to_diff [rule Cnt.e]
    set diff_contact_to_gate [rule Cnt.f]
    set m1_space [rule M1.b]
    set m1_endcap [rule M1.c1]
    set m1_wide_space [rule M1.e]
    set via [rule V1.a]
    set via_m1_side [rule V1.c]
    set via_m1_end [rule V1.c1]
    set m2_width [rule M2.a]
    set m2_space [rule M2.b]
    set via_m2_end [rule M2.c1]
    set row_height [dict get $g row_height]

    # Contact and pad sizes
    dict set g contact $contact
    dict set g contact_pitch [expr {$contact + $contact_space}]
    dict set g tap_half [expr {$contact / 2 + $diff_enclosure}]
    set pad_side [up [max [expr {$contact + 2 * $poly_enclosure}] \
        [expr {sqrt([rule_raw M1.d]) * 1000.0}] \
        [expr {$contact + 2 * $m1_endcap}]]]
    dict set g pad_half [expr {$pad_side / 2}]
    dict set g poly_pad_half [expr {$contact / 2 + $poly_enclosure}]
    dict set g via_size [up [expr {$via + 2 * 5}]]
    dict set g via_m1_long [expr {$via + 2 * $via_m1_end}]
    dict set g via_m1_short [up [max [expr {$via + 2 * $via_m1_side}] [rule M1.a]]]
    dict set g via_m2_long [expr {$via + 2 * $via_m2_end}]
    dict set g via_m2_short [up [max [expr {$via + 2 * 5}] $m2_width]]
    dict set g m2_width $m2_width

    # Substrate rail and bottom strip
    set tap_half [dict get $g tap_half]
    set tap_psd_edge [expr {$tap_half + [rule pSD.c1]}]

    # NMOS band
    set gnd_top [expr {[dict get $g gnd_rail_y] + [dict get $g gnd_rail_half]}]
    set gnd_bottom [expr {[dict get $g gnd_rail_y] - [dict get $g gnd_rail_half]}]
    dict set g gnd_rail_bottom $gnd_bottom
    dict set g gnd_rail_top $gnd_top
    set nmos_bottom [up [max [expr {$tap_psd_edge + [rule pSD.j]}] \
        [expr {$tap_half + [rule Act.b]}] [expr {$tap_psd_edge + [rule pSD.d]}]]]
    dict set g nmos_bottom $nmos_bottom
    set nmos_top [expr {$nmos_bottom + [dict get $g nmos_finger_max]}]
    dict set g nmos_top $nmos_top
    dict set g drain_contact_low [expr {$gnd_top + $m1_space + $m1_endcap}]

    # Metal2 bridge row, clear of vias that the block drops on the GND rail
    dict set g bridge_y [expr {$gnd_top + $m2_space + $m2_width / 2}]

    # Gate pad row
    set pad_half [dict get $g pad_half]
    set gate_row [expr {$nmos_top + $poly_contact_to_diff + $contact / 2}]
    dict set g gate_row $gate_row
    set pad_bottom [expr {$gate_row - $pad_half}]
    set pad_top [expr {$gate_row + $pad_half}]
    dict set g column_top [expr {$pad_bottom - $m1_space}]

    # Ring strip above the pad row
    set ring_row [up [max [expr {$pad_top + $m1_space + $pad_half}] \
        [expr {$gate_row + [dict get $g poly_pad_half] + [rule Gat.d] + $tap_half}]]]
    dict set g ring_row $ring_row
    set ring_top [expr {$ring_row + $tap_half}]

    # Riser vias between the pad row and the ring
    set riser_via [expr {$pad_top + $m1_space + [dict get $g via_m1_long] / 2}]
    dict set g riser_via $riser_via
    set riser_m2_top [expr {$riser_via + [dict get $g via_m2_long] / 2}]

    # Channel tracks of multi-stage cells: the second Metal2 track in the NMOS
    # band, and the Metal1 and Metal2 tracks between the pad row and the VBP track
    set m2_half [expr {$m2_width / 2}]
    dict set g channel_low2 [expr {[dict get $g bridge_y] + $m2_width + $m2_space}]
    dict set g channel_up [up [max [expr {$gate_row + $pad_half + $m1_space + [dict get $g via_m1_short] / 2}] \
        [expr {$gate_row + [dict get $g via_m2_long] / 2 + $m2_space + $m2_half}]]]

    # Bias track and its poly contacts
    set vbp_half [max [dict get $g vbp_half] [expr {[dict get $g via_m2_short] / 2 + 5}]]
    set vbp_y [up [max [expr {$riser_m2_top + $m2_space + $vbp_half}] \
        [expr {$ring_top + $m1_space + $pad_half}] \
        [expr {$ring_top + [rule Gat.d] + [dict get $g poly_pad_half]}]]]
    dict set g vbp_y $vbp_y
    dict set g vbp_half $vbp_half

    # NWell edge and PMOS band
    set nwell_bottom [up [expr {$ring_top + [rule NW.f]}]]
    dict set g nwell_bottom $nwell_bottom
    set pmos_bottom [up [max [expr {$nwell_bottom + [rule NW.c]}] \
        [expr {$vbp_y + $contact / 2 + $poly_contact_to_diff}] \
        [expr {$vbp_y + [dict get $g poly_pad_half] + [rule Gat.d]}]]]
    dict set g pmos_bottom $pmos_bottom

    # Lift the ring strip to NW.f under the NWell edge. Its pSD and the PMOS
    # band's then stay NW.c + NW.f - pSD.c - pSD.c1 apart whatever the pad row
    # does, a gap that Magic's GDS output closes. A wider gap is left open,
    # and the PMOS gates' pSD then encloses small pSD holes at the cell sides
    # (pSD.l).
    set ring_row [max $ring_row [down [expr {$pmos_bottom - [rule NW.c] - [rule NW.f] - $tap_half}]]]
    set ring_top [expr {$ring_row + $tap_half}]
    dict set g ring_row $ring_row
    set nwell_bottom [up [expr {$ring_top + [rule NW.f]}]]
    dict set g nwell_bottom $nwell_bottom
    set ntap_bottom [expr {$row_height - $tap_half}]
    dict set g pmos_top_limit [down [expr {$ntap_bottom - [rule pSD.d1] - [rule pSD.i]}]]
    dict set g nwell_top [expr {$row_height + $tap_half + [rule NW.e]}]
    dict set g nwell_side [rule NW.e]

    # Drain connector under the PMOS band
    dict set g connector_bottom [expr {$vbp_y - $pad_half}]
    dict set g connector_top [expr {$vbp_y - $pad_half + $contact}]

    # Pin landings: a Metal2 bar on a site column from a pad-row via to the
    # Metal3 track just below or just above the pad row. The tracks sit half a
    # pitch off the row edges, so a flipped row puts a track over the same bar.
    # The lower bar stays clear of the channel tracks, the upper one of the VBP
    # track, and each grows away from the pad row to M2.d.
    set pitch [dict get $g track_pitch]
    set offset [dict get $g track_offset]
    set below [expr {int(floor(double($gate_row - $offset) / $pitch)) * $pitch + $offset}]
    set via2_long [expr {[rule V2.a] / 2 + [rule V2.c1]}]
    set landing_half [expr {[dict get $g via_m2_long] / 2}]
    set height [up [expr {[rule_raw M2.d] * 1e6 / (2 * $landing_half)}]]
    set floor [expr {[dict get $g channel_low2] + $m2_half + $m2_space}]
    set landings {}
    foreach track [list $below [expr {$below + $pitch}]] ceiling [list \
        [expr {[dict get $g channel_up] - $m2_half - $m2_space}] \
        [expr {$vbp_y - $vbp_half - $m2_space}]] {
        set bottom [tcl::mathfunc::min [expr {$track - $via2_long}] [expr {$gate_row - $m2_half}]]
        set top [tcl::mathfunc::max [expr {$track + $via2_long}] [expr {$gate_row + $m2_half}]]
        if {$track < $gate_row} {
            set bottom [max $floor [tcl::mathfunc::min $bottom [expr {$top - $height}]]]
            set top [tcl::mathfunc::min $ceiling [max $top [expr {$bottom + $height}]]]
        } else {
            set top [tcl::mathfunc::min $ceiling [max $top [expr {$bottom + $height}]]]
            set bottom [max $floor [tcl::mathfunc::min $bottom [expr {$top - $height}]]]
        }
        lappend landings [list $track $bottom $top]
    }
    dict set g landings $landings
    dict set g landing_half $landing_half
    dict set g landing_height $height
    dict set g landing_ceilings [list [expr {[dict get $g channel_up] - $m2_half - $m2_space}] [expr {$vbp_y - $vbp_half - $m2_space}]]

    # Horizontal spacings
    dict set g gate_to_contact $diff_contact_to_gate
    dict set g internal_gap [max [rule Gat.b] [expr {2 * $pad_half + [rule Gat.b] - [rule Gat.a]}] \
        [expr {2 * $pad_half + $m1_space - [rule Gat.a]}]]
    dict set g island_gap [rule Act.b]
    dict set g wall_clearance [up [max [expr {$tap_half + [rule Act.b]}] \
        [expr {$tap_psd_edge + [rule pSD.d]}]]]
    dict set g wall_gate_clearance [expr {$tap_psd_edge + [rule pSD.j]}]
    dict set g pmos_edge [up [expr {([rule Act.b] + 1) / 2}]]

    # The implant grows pSD.i around every PMOS gate, so gates of abutted
    # cells sit either close enough to merge or pSD.b apart
    dict set g pmos_gate_edge [up [expr {[rule pSD.i] + ([rule pSD.b] + 1) / 2}]]
    dict set g m1_space $m1_space
    dict set g m1_wide_space $m1_wide_space
    dict set g m2_space $m2_space
    dict set g endcap [rule Gat.c]

    # Widest cell: a block sets csl_tap (tap_sites wide) in columns that
    # leave no point of a row further than the latch-up distance from one,
    # and a cell must fit between two columns (block/platform/tapcell.tcl)
    set site [dict get $g site_width]
    set tap [expr {[dict get $g tap_sites] * $site}]
    set pitch [expr {(2 * min([rule LU.a], [rule LU.b]) + $tap) / $site * $site}]
    dict set g max_cell_width [expr {$pitch - $tap}]

    set geometry $g
    check $g
    return $g
}

# Check the band limits of a derived row
proc template::check {g} {
    variable rules
    set problems {}
    set tap_half [dict get $g tap_half]
    set rail_half [dict get $g rail_half]

    # Rails and GND rail
    if {[dict get $g gnd_rail_bottom] - $rail_half < [rule M1.e]} {
        lappend problems "GND rail is closer than M1.e to the SUB rail"
    }
    if {2 * [dict get $g gnd_rail_half] < [rule M1.a]} {
        lappend problems "GND rail is narrower than M1.a"
    }

    # NMOS band below the pad row and inside the ring
    set tap_psd_edge [expr {$tap_half + [rule pSD.c1]}]
    if {[dict get $g nmos_bottom] - $tap_psd_edge < [rule pSD.j]} {
        lappend problems "NMOS band starts closer than pSD.j to the SUB strip implant"
    }
    set contact_bottom [dict get $g drain_contact_low]
    if {$contact_bottom + [rule Cnt.a] + [rule Cnt.c] > [dict get $g nmos_top]} {
        lappend problems "no drain contact fits between the GND rail and the NMOS band top"
    }
    if {[dict get $g ring_row] - $tap_half - [rule pSD.c1] - [dict get $g nmos_top] < [rule pSD.j]} {
        lappend problems "ring strip implant is closer than pSD.j to the NMOS band"
    }

    # NWell edge, bias track and PMOS band
    set ring_top [expr {[dict get $g ring_row] + $tap_half}]
    if {[dict get $g nwell_bottom] - $ring_top < [rule NW.f]} {
        lappend problems "NWell edge is closer than NW.f to the ring strip"
    }
    if {[dict get $g vbp_y] - [dict get $g poly_pad_half] - $ring_top < [rule Gat.d]} {
        lappend problems "VBP poly bar is closer than Gat.d to the ring strip"
    }
    if {[dict get $g pmos_bottom] - [dict get $g nwell_bottom] < [rule NW.c]} {
        lappend problems "PMOS band starts closer than NW.c to the NWell edge"
    }
    set band [expr {[dict get $g pmos_top_limit] - [dict get $g pmos_bottom]}]
    if {[dict get $g pmos_finger_max] > $band} {
        lappend problems "PMOS finger of [dict get $g pmos_finger_max] nm does not fit the $band nm band"
    }
    set ntap_bottom [expr {[dict get $g row_height] - $tap_half}]
    if {$ntap_bottom - [dict get $g pmos_top_limit] < [rule pSD.i] + [rule pSD.d1]} {
        lappend problems "PMOS band ends closer than pSD.i plus pSD.d1 to the VDD strip"
    }
    set vbp_bottom [expr {[dict get $g vbp_y] - [dict get $g vbp_half]}]
    set riser_m2_top [expr {[dict get $g riser_via] + [dict get $g via_m2_long] / 2}]
    if {$vbp_bottom - $riser_m2_top < [rule M2.b]} {
        lappend problems "riser Metal2 is closer than M2.b to the VBP track"
    }
    if {2 * [dict get $g track_offset] != [dict get $g track_pitch] || [dict get $g row_height] % [dict get $g track_pitch]} {
        lappend problems "Metal3 tracks are not symmetric about the row centre"
    }
    set via2_long [expr {[rule V2.a] / 2 + [rule V2.c1]}]
    set floor [expr {[dict get $g channel_low2] + [dict get $g m2_width] / 2 + [rule M2.b]}]
    foreach landing [dict get $g landings] ceiling [dict get $g landing_ceilings] {
        lassign $landing track bottom top
        if {$top - $bottom < [dict get $g landing_height]} {
            lappend problems "pin landing at Metal3 track $track is under M2.d"
        }
        if {$bottom < $floor || $top > $ceiling} {
            lappend problems "pin landing at Metal3 track $track comes closer than M2.b to a channel track or the VBP track"
        }
        if {$bottom > $track - $via2_long || $top < $track + $via2_long} {
            lappend problems "pin landing at Metal3 track $track does not hold a Via2"
        }
    }
    if {[dict get $g nmos_finger_max] < [rule Act.a]} {
        lappend problems "NMOS finger limit is under Act.a"
    }

    if {[llength $problems]} {
        error "template: [join $problems {; }]"
    }
    return 1
}

# Load the rule table written by tech/rules.tcl
proc template::load_rules {path} {
    if {![file readable $path]} {
        error "rule table $path is missing"
    }
    set rules {}
    source $path
    return $rules
}

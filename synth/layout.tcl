# Cell layout planner
#
# Plans every rectangle of a cell in integer nanometres from its CDL, the
# row template and the rule table. Nothing here talks to Magic, so the
# planner also runs under tclsh for the unit tests.

namespace eval layout {
    variable g {}
    variable shapes {}
    variable labels {}
    variable rails {VDD GND SUB VBP}
}

# Shape store

proc layout::reset {} {
    variable shapes
    variable labels
    set shapes {}
    set labels {}
}

proc layout::add {layer x1 y1 x2 y2 {net ""}} {
    variable shapes
    variable g
    set grid [dict get $g grid]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value % $grid} {
            error "internal: $layer edge $value is off the $grid nm grid"
        }
    }
    lappend shapes [list $layer $x1 $y1 $x2 $y2 $net]
}

proc layout::label {net layer x1 y1 x2 y2} {
    variable labels
    lappend labels [list $net $layer $x1 $y1 $x2 $y2]
}

# Spacing between two rectangles (Euclidean, 0 when they touch)
proc layout::distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [tcl::mathfunc::max 0 [expr {$bx1 - $ax2}] [expr {$ax1 - $bx2}]]
    set dy [tcl::mathfunc::max 0 [expr {$by1 - $ay2}] [expr {$ay1 - $by2}]]
    return [expr {sqrt(double($dx) * $dx + double($dy) * $dy)}]
}

proc layout::touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

proc layout::width_of {rect} {
    lassign $rect x1 y1 x2 y2
    return [tcl::mathfunc::min [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Required space on a metal layer for two rectangles
proc layout::space_rule {layer a b} {
    set wide [tcl::mathfunc::max [width_of $a] [width_of $b]]
    switch -- $layer {
        m1 {
            if {$wide > [template::rule M1.e_w]} {return [template::rule M1.e]}
            return [template::rule M1.b]
        }
        m2 {
            if {$wide > [template::rule M2.e_w]} {return [template::rule M2.e]}
            return [template::rule M2.b]
        }
        poly {
            return [template::rule Gat.b]
        }
        v1 {
            return [template::rule V1.b]
        }
    }
    error "internal: no spacing rule for $layer"
}

# True when a rectangle of a net can be added without a spacing error
proc layout::fits {layer rect net {extra {}}} {
    variable shapes
    foreach shape [concat $shapes $extra] {
        if {[lindex $shape 0] ne $layer} continue
        set other [lrange $shape 1 4]
        set other_net [lindex $shape 5]
        if {[touches $rect $other]} {
            if {$other_net eq $net && $net ne ""} continue
            return 0
        }
        if {[distance $rect $other] < [space_rule $layer $rect $other]} {
            return 0
        }
    }
    return 1
}

# Device analysis

# Split devices into fingers, honouring ng and m
proc layout::fingers {device} {
    set count [expr {[dict get $device ng] * [dict get $device m]}]
    set width [expr {[dict get $device w] / [dict get $device ng]}]
    if {[dict get $device w] % [dict get $device ng]} {
        error "device [dict get $device name]: w is not a whole multiple of ng"
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [dict create name "[dict get $device name].$index" \
            gate [dict get $device gate] drain [dict get $device drain] \
            source [dict get $device source] w $width l [dict get $device l] \
            type [dict get $device type]]
    }
    return $result
}

# Group devices into stages, or take the device-list path
proc layout::analyse {netlist} {
    variable rails
    set ports [dict get $netlist ports]
    foreach rail $rails {
        if {$rail ni $ports} {
            error "cell [dict get $netlist cell] has no $rail port"
        }
    }
    set devices [dict get $netlist devices]

    # Take a cell without devices as the frame alone
    if {![llength $devices]} {
        set others [lmap port $ports {expr {$port in $rails ? [continue] : $port}}]
        if {[llength $others]} {
            error "cell [dict get $netlist cell] has no devices, so its ports [join $others {, }] would stay unconnected"
        }
        return [dict create kind list devices {}]
    }

    # Bodies
    foreach device $devices {
        set body [dict get $device bulk]
        set expected [expr {[dict get $device type] eq "nmos" ? "SUB" : "VDD"}]
        if {$body ne $expected} {
            error "device [dict get $device name]: body is $body, not $expected"
        }
    }

    # Current sources by output node
    set sources {}
    foreach device $devices {
        if {[dict get $device type] ne "pmos"} continue
        if {[dict get $device gate] ne "VBP" || [dict get $device source] ne "VDD"} continue
        set node [dict get $device drain]
        if {$node in {VDD VBP GND SUB}} continue
        dict lappend sources $node $device
    }

    # Device-list path when no node has a source
    if {![dict size $sources]} {
        return [dict create kind list devices $devices]
    }

    # Set aside the VBP capacitors (drain and source on VDD, gate on VBP)
    set capacitors {}
    set used {}
    foreach device $devices {
        if {[dict get $device type] ne "pmos" || [dict get $device gate] ne "VBP"} continue
        if {[dict get $device drain] ne "VDD" || [dict get $device source] ne "VDD"} continue
        lappend capacitors $device
        lappend used [dict get $device name]
    }

    set stages {}
    dict for {node list} $sources {
        if {[llength $list] != 1} {
            set names [lmap device $list {dict get $device name}]
            error "node $node fits neither path: it has [llength $list] MP_SRC devices ([join $names {, }])"
        }
        set diodes {}
        foreach device $devices {
            if {[dict get $device type] eq "nmos" && [dict get $device gate] eq $node
                && [dict get $device drain] eq $node && [dict get $device source] eq "GND"} {
                lappend diodes $device
            }
        }
        if {[llength $diodes] != 1} {
            error "node $node fits neither path: it has [llength $diodes] MN_DIODE devices"
        }
        dict set stages $node [dict create source [lindex $list 0] diode [lindex $diodes 0] pulldown {}]
        lappend used [dict get [lindex $list 0] name] [dict get [lindex $diodes 0] name]
    }

    # Pull-down networks through internal nodes
    set stage_nodes [dict keys $stages]
    foreach device $devices {
        set name [dict get $device name]
        if {$name in $used} continue
        if {[dict get $device type] ne "nmos"} {
            error "device $name fits neither path: a PMOS that is neither a stage's MP_SRC nor a VBP capacitor"
        }
        set owner ""
        foreach node [list [dict get $device drain] [dict get $device source]] {
            set stage [trace_stage $node $devices $stage_nodes $ports $used]
            if {$stage ne ""} {
                if {$owner ne "" && $owner ne $stage} {
                    error "device $name joins stages $owner and $stage"
                }
                set owner $stage
            }
        }
        if {$owner eq ""} {
            error "device $name fits neither path: it reaches no stage output"
        }
        dict with stages $owner {lappend pulldown $device}
    }
    return [dict create kind stages stages $stages capacitors $capacitors]
}

# Follow a node through series devices to a stage output
proc layout::trace_stage {node devices stage_nodes ports used {seen {}}} {
    if {$node in $stage_nodes} {return $node}
    if {$node in $ports || $node in $seen} {return ""}
    lappend seen $node
    foreach device $devices {
        if {[dict get $device name] in $used} continue
        if {[dict get $device type] ne "nmos"} continue
        set drain [dict get $device drain]
        set source [dict get $device source]
        if {$drain eq $node} {
            set found [trace_stage $source $devices $stage_nodes $ports $used $seen]
        } elseif {$source eq $node} {
            set found [trace_stage $drain $devices $stage_nodes $ports $used $seen]
        } else {
            continue
        }
        if {$found ne ""} {return $found}
    }
    return ""
}

# Euler trails

# Every Euler trail over a list of fingers, as node/finger sequences
proc layout::trails {fingers {limit 64}} {
    set degree {}
    foreach finger $fingers {
        dict incr degree [dict get $finger drain]
        dict incr degree [dict get $finger source]
    }
    set odd [lmap node [dict keys $degree] {
        expr {[dict get $degree $node] % 2 ? $node : [continue]}
    }]
    if {[llength $odd] > 2} {
        return {}
    }
    set starts [expr {[llength $odd] ? $odd : [lsort [dict keys $degree]]}]
    set result {}
    foreach start $starts {
        walk $start $fingers [list $start] result $limit
    }
    return $result
}

proc layout::walk {node remaining path resultVar limit} {
    upvar 1 $resultVar result
    if {[llength $result] >= $limit} return
    if {![llength $remaining]} {
        lappend result $path
        return
    }
    for {set index 0} {$index < [llength $remaining]} {incr index} {
        set finger [lindex $remaining $index]
        set drain [dict get $finger drain]
        set source [dict get $finger source]
        if {$drain eq $node} {
            set next $source
        } elseif {$source eq $node} {
            set next $drain
        } else {
            continue
        }
        walk $next [lreplace $remaining $index $index] \
            [concat $path [list $finger $next]] result $limit
    }
}

# NMOS band placement

# Top of an NMOS active: a narrow finger reaches just high enough for a
# drain contact over the output strap, so that it also reaches down to
# GND contacts on the rail
proc layout::active_top {width} {
    variable g
    set low [expr {[dict get $g drain_contact_low] + [dict get $g contact] + [template::rule Cnt.c]}]
    return [tcl::mathfunc::min [dict get $g nmos_top] \
        [tcl::mathfunc::max [expr {[dict get $g nmos_bottom] + $width}] $low]]
}

# Place islands left to right from x; returns columns and gates. An island
# may hold fingers of two widths, such as a diode that shares a contact
# column with a wider input device. The active then steps down beside the
# shared column, and the narrow gate keeps Gat.d from the wider active.
proc layout::place_islands {islands x} {
    variable g
    set contact [dict get $g contact]
    set half [expr {$contact / 2}]
    set enclosure [template::rule Cnt.c]
    set to_gate [dict get $g gate_to_contact]
    set to_step [tcl::mathfunc::max $to_gate [expr {$enclosure + [template::rule Gat.d]}]]
    set internal [dict get $g internal_gap]
    set columns {}
    set gates {}
    set actives {}
    set first 1
    foreach island $islands {
        lassign $island path contacted
        if {!$first} {
            set x [expr {$x + [dict get $g island_gap]}]
        }
        set first 0
        set left $x
        set count [llength $path]
        set widths {}
        for {set index 1} {$index < $count} {incr index 2} {
            set finger [lindex $path $index]
            if {[dict get $finger w] > [dict get $g nmos_finger_max]} {
                error "NMOS finger [dict get $finger name] of [dict get $finger w] nm exceeds the [dict get $g nmos_finger_max] nm NMOS band"
            }
            lappend widths [dict get $finger w]
        }
        set cursor [expr {$x + $enclosure}]
        set edges {}
        for {set index 0} {$index < $count} {incr index} {
            set item [lindex $path $index]
            if {$index % 2 == 0} {
                set before [expr {$index > 0 ? [lindex $widths [expr {$index / 2 - 1}]] : 0}]
                set after [expr {$index < $count - 1 ? [lindex $widths [expr {$index / 2}]] : 0}]
                if {[dict get $contacted $index]} {
                    if {$index > 0} {
                        set cursor [expr {$cursor + ($before < $after ? $to_step : $to_gate)}]
                    }
                    set width [tcl::mathfunc::max $before $after]
                    lappend columns [dict create net $item x [expr {$cursor + $half}] \
                        bottom [expr {[active_top $width] - $width}] top [active_top $width]]
                    lappend edges [expr {$cursor - $enclosure}] [expr {$cursor + $contact + $enclosure}]
                    set cursor [expr {$cursor + $contact}]
                    if {$index < $count - 1} {
                        set cursor [expr {$cursor + ($after < $before ? $to_step : $to_gate)}]
                    }
                } else {
                    lappend edges $cursor [expr {$cursor + $internal}]
                    set cursor [expr {$cursor + $internal}]
                }
            } else {
                set length [dict get $item l]
                lappend gates [dict create net [dict get $item gate] left $cursor \
                    right [expr {$cursor + $length}] x [expr {$cursor + $length / 2}] \
                    w [dict get $item w] \
                    diode [expr {[dict get $item gate] eq [dict get $item drain]}]]
                set cursor [expr {$cursor + $length}]
            }
        }
        set right [expr {$cursor + $enclosure}]

        # One active for one width, else one piece per finger between its nodes
        if {[llength [lsort -unique $widths]] == 1} {
            set width [lindex $widths 0]
            lappend actives [list $left [expr {[active_top $width] - $width}] $right [active_top $width]]
        } else {
            foreach width $widths index [lsearch -all $widths *] {
                set from [lindex $edges [expr {2 * $index}]]
                set to [lindex $edges [expr {2 * $index + 3}]]
                lappend actives [list $from [expr {[active_top $width] - $width}] $to [active_top $width]]
            }
        }
        set x $right
    }
    return [dict create columns $columns gates $gates actives $actives right $x]
}

# Width of a set of islands
proc layout::islands_width {islands} {
    set placed [place_islands $islands 0]
    return [dict get $placed right]
}

# Decide which trail nodes get contacts
proc layout::contacted {path internal_nodes} {
    set result {}
    set count [llength $path]
    for {set index 0} {$index < $count} {incr index 2} {
        set node [lindex $path $index]
        set inner [expr {$index > 0 && $index < $count - 1 && $node in $internal_nodes}]
        dict set result $index [expr {!$inner}]
    }
    return $result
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

# Row frame: rails, ring, walls, wells and the bias track
proc layout::frame {width} {
    variable g
    set height [dict get $g row_height]
    set tap [dict get $g tap_half]
    set rail [dict get $g rail_half]
    set contact [dict get $g contact]
    set half [expr {$contact / 2}]
    set site [dict get $g site_width]
    set ring [dict get $g ring_row]

    # Substrate rail and strip
    add psd -$tap -$tap [expr {$width + $tap}] $tap SUB
    add m1 0 -$rail $width $rail SUB
    for {set x [expr {$site / 2}]} {$x <= $width - $site / 2} {incr x $site} {
        add psc [expr {$x - $half}] -$half [expr {$x + $half}] $half SUB
    }

    # Supply rail and well tie
    add nsd 0 [expr {$height - $tap}] $width [expr {$height + $tap}] VDD
    add m1 0 [expr {$height - $rail}] $width [expr {$height + $rail}] VDD
    for {set x [expr {$site / 2}]} {$x <= $width - $site / 2} {incr x $site} {
        add nsc [expr {$x - $half}] [expr {$height - $half}] [expr {$x + $half}] [expr {$height + $half}] VDD
    }
    set side [dict get $g nwell_side]
    add nwell -$side [dict get $g nwell_bottom] [expr {$width + $side}] [dict get $g nwell_top] VDD

    # Ring strip and half walls
    add psd -$tap [expr {$ring - $tap}] [expr {$width + $tap}] [expr {$ring + $tap}] SUB
    if {[walls_merge $width]} {
        add psd -$tap 0 [expr {$width + $tap}] $ring SUB
    } else {
        add psd -$tap 0 $tap $ring SUB
        add psd [expr {$width - $tap}] 0 [expr {$width + $tap}] $ring SUB
    }

    # GND rail and VBP track
    add m1 0 [dict get $g gnd_rail_bottom] $width [dict get $g gnd_rail_top] GND
    set vbp [dict get $g vbp_y]
    set vbp_half [dict get $g vbp_half]
    add m2 0 [expr {$vbp - $vbp_half}] $width [expr {$vbp + $vbp_half}] VBP

    label VDD m1 0 [expr {$height - $rail}] $width [expr {$height + $rail}]
    label SUB m1 0 -$rail $width $rail
    label GND m1 0 [dict get $g gnd_rail_bottom] $width [dict get $g gnd_rail_top]
    label VBP m2 0 [expr {$vbp - $vbp_half}] $width [expr {$vbp + $vbp_half}]
}

# Whether the two walls of a cell are too close to stand apart. They then
# become one tie column, because a gap under Act.b between the actives, or
# under pSD.b between their implants, would be a DRC error.
proc layout::walls_merge {width} {
    variable g
    set tap [dict get $g tap_half]
    set active_gap [expr {$width - 2 * $tap}]
    set implant_gap [expr {$active_gap - 2 * [template::rule pSD.c1]}]
    return [expr {$active_gap < [template::rule Act.b] || $implant_gap < [template::rule pSD.b]}]
}

# Ring contacts wherever Metal1 has room
proc layout::ring_contacts {width} {
    variable g
    set site [dict get $g site_width]
    set ring [dict get $g ring_row]
    set pad [dict get $g pad_half]
    set half [expr {[dict get $g contact] / 2}]
    set taken {}
    foreach shape $layout::shapes {
        if {[lindex $shape 0] eq "psc" && [lindex $shape 2] < $ring && [lindex $shape 4] > $ring} {
            lappend taken [expr {([lindex $shape 1] + [lindex $shape 3]) / 2}]
        }
    }
    for {set x [expr {$site / 2}]} {$x <= $width - $site / 2} {incr x $site} {
        if {$x in $taken} continue
        set rect [list [expr {$x - $pad}] [expr {$ring - $pad}] [expr {$x + $pad}] [expr {$ring + $pad}]]
        if {[fits m1 $rect SUB]} {
            add m1 {*}$rect SUB
            add psc [expr {$x - $half}] [expr {$ring - $half}] [expr {$x + $half}] [expr {$ring + $half}] SUB
        }
    }
}

# Contact column over an NMOS island
proc layout::nmos_column {column {linked 0}} {
    variable g
    set x [dict get $column x]
    set half [expr {[dict get $g contact] / 2}]
    set pitch [dict get $g contact_pitch]
    set endcap [template::rule M1.c1]
    set enclosure [template::rule Cnt.c]
    set net [dict get $column net]
    set low [expr {[dict get $column bottom] + $enclosure}]
    set top_limit [expr {[dict get $g column_top] - $endcap}]
    if {$net ne "GND"} {
        set low [tcl::mathfunc::max $low [dict get $g drain_contact_low]]
        if {$linked} {
            set top_limit [dict get $column top]
        } else {
            set top_limit [expr {[dict get $g column_top] - [dict get $g via_m1_short]}]
        }
    }
    set top_limit [tcl::mathfunc::min $top_limit [expr {[dict get $column top] - $enclosure}]]
    set bottoms {}
    for {set y $low} {$y + 2 * $half <= $top_limit} {incr y $pitch} {
        lappend bottoms $y
    }
    if {![llength $bottoms]} {
        error "no contact fits in the $net column at x $x"
    }
    foreach y $bottoms {
        add ndc [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + 2 * $half}] $net
    }
    set m1_bottom [expr {[lindex $bottoms 0] - $endcap}]
    set m1_top [expr {[lindex $bottoms end] + 2 * $half + $endcap}]
    if {$net eq "GND"} {
        set m1_bottom [tcl::mathfunc::min $m1_bottom [dict get $g gnd_rail_bottom]]
    }
    return [list [expr {$x - $half}] $m1_bottom [expr {$x + $half}] $m1_top]
}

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

# Nearest contact columns on each side of a gate
proc layout::neighbours {gate columns} {
    set left ""
    set right ""
    foreach column $columns {
        set dx [expr {[dict get $column x] - [dict get $gate x]}]
        if {$dx < 0 && ($left eq "" || $dx > [dict get $left x] - [dict get $gate x])} {
            set left $column
        }
        if {$dx > 0 && ($right eq "" || $dx < [dict get $right x] - [dict get $gate x])} {
            set right $column
        }
    }
    return [list $left $right]
}

# Track positions of the Metal2 pin columns inside a span
proc layout::tracks_in {low high} {
    variable g
    set site [dict get $g site_width]
    set result {}
    set first [expr {int(ceil(double($low - $site / 2) / $site))}]
    for {set n $first} {$n * $site + $site / 2 <= $high} {incr n} {
        lappend result [expr {$n * $site + $site / 2}]
    }
    return $result
}

# Route one single-stage cell for a given island order and position
proc layout::route_stage {netlist output stage islands start width {tracks {}}} {
    variable g
    reset
    set reserved {}
    set contact [dict get $g contact]
    set half [expr {$contact / 2}]
    set pad [dict get $g pad_half]
    set poly_pad [dict get $g poly_pad_half]
    set row [dict get $g gate_row]
    set via_half [expr {[dict get $g via_size] / 2}]
    set m1_space [dict get $g m1_space]
    set m2_half [expr {[dict get $g m2_width] / 2}]
    set m2_long [expr {[dict get $g via_m2_long] / 2}]
    set m1_long [expr {[dict get $g via_m1_long] / 2}]
    set m1_short [expr {[dict get $g via_m1_short] / 2}]

    frame $width
    set placed [place_islands $islands $start]
    foreach active [dict get $placed actives] {
        add ndiff {*}$active
    }
    set columns [dict get $placed columns]
    set gates [dict get $placed gates]

    # Contact columns
    set out_vias {}
    set column_rects {}
    set diode_columns {}
    foreach gate $gates {
        if {![dict get $gate diode]} continue
        foreach column [neighbours $gate $columns] {
            if {$column ne "" && [dict get $column net] eq $output} {
                lappend diode_columns [dict get $column x]
            }
        }
    }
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

    # Gates, pads and the diode link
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
    set pads [lsort -integer -index 1 $pads]

    # Drain columns of the output: via at the top, or through the diode pad
    set linked {}
    foreach entry $pads {
        lassign $entry net pad_x link
        if {$link ne ""} {
            lappend linked [dict get $link x]
            set column_x [dict get $link x]
            set rect [dict get $column_rects $column_x]
            # Widen the link where it meets the pad, to keep the neck at M1.a
            set link_left [expr {$column_x - $half}]
            set link_right [expr {$column_x + $half}]
            if {$column_x > $pad_x} {
                set link_left [tcl::mathfunc::min $link_left [expr {$pad_x + $pad - [template::rule M1.a]}]]
            } else {
                set link_right [tcl::mathfunc::max $link_right [expr {$pad_x - $pad + [template::rule M1.a]}]]
            }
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

    # Input runs along the pad row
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

    # Pin landings for every input and the output, before any other Metal2
    set landings {}
    set by_net {}
    foreach entry $run_rects {
        dict lappend by_net [lindex $entry 0] [lindex $entry 1]
    }
    set pin_rects $by_net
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

    # Verticals and a bridge for an input with bars on both sides of the output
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

    # Output risers to the ring row
    set riser_xs {}
    foreach via $out_vias {
        lassign $via x y
        set riser [riser $output $x $y $reserved]
        if {$riser eq ""} {
            error "output $output at x $x has no free riser"
        }
        lappend riser_xs $riser
    }

    # MP_SRC, drain connector and VBP
    set device [dict get $stage source]
    set pmos_width [pmos_group_width $device]
    set saved_shapes $layout::shapes

    # Centre the sources first, then put a drain column over each riser, so
    # that the drain connector can leave the gate free for the VBP contact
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
                return [dict create width $width landings $landings reserved $reserved]
            }
        }
    }
    set layout::shapes $saved_shapes
    error "no room for the VBP contact beside the drain connector"
}

# A point on a pad-row bar where a Metal2 vertical can drop to the bridge row
proc layout::access_point {net rect reserved} {
    variable g
    set row [dict get $g gate_row]
    set m1_short [expr {[dict get $g via_m1_short] / 2}]
    set m2_half [expr {[dict get $g m2_width] / 2}]
    set m2_long [expr {[dict get $g via_m2_long] / 2}]
    set via_half [expr {[dict get $g via_size] / 2}]
    lassign $rect left bottom right top
    set candidates [tracks_in [expr {$left - 480}] [expr {$right + 480}]]
    set middle [expr {(($left + $right) / 2) / 5 * 5}]
    set candidates [lsort -command [list layout::closer $middle] $candidates]
    for {set step 0} {$step <= $right - $left} {incr step 5} {
        foreach x [list [expr {$middle - $step}] [expr {$middle + $step}]] {
            if {$x - $m1_short >= $left && $x + $m1_short <= $right} {lappend candidates $x}
        }
    }
    foreach x $candidates {
        set m2 [list [expr {$x - $m2_half}] [expr {[dict get $g bridge_y] - $m2_half}] \
            [expr {$x + $m2_half}] [expr {$row + $m2_long}]]
        if {![fits m2 $m2 $net $reserved]} continue
        set low [expr {$x - $m1_short}]
        set high [expr {$x + $m1_short}]
        if {$low < $left || $high > $right} {
            set grown [list [tcl::mathfunc::min $left $low] $bottom [tcl::mathfunc::max $right $high] $top]
            if {![fits m1 $grown $net]} continue
            add m1 {*}$grown $net
        }
        add m2 {*}$m2 $net
        add v1 [expr {$x - $via_half}] [expr {$row - $via_half}] [expr {$x + $via_half}] [expr {$row + $via_half}] $net
        return $x
    }
    return ""
}

proc layout::closer {middle a b} {
    return [expr {abs($a - $middle) - abs($b - $middle)}]
}

# Metal2 pin landing on a site column over one of a pin's pad-row bars
proc layout::pin_landing {net rects reserved {only {}} {tracks {}}} {
    variable g
    set row [dict get $g gate_row]
    set via_half [expr {[dict get $g via_size] / 2}]
    set m1_long [expr {[dict get $g via_m1_long] / 2}]
    set landing_half [dict get $g landing_half]
    foreach rect $rects {
        lassign $rect left bottom right top
        set middle [expr {(($left + $right) / 2) / 5 * 5}]
        set candidates [lsort -command [list layout::closer $middle] \
            [tracks_in [expr {$left - [dict get $g site_width]}] [expr {$right + [dict get $g site_width]}]]]
        foreach x $candidates {
            set landings [dict get $g landings]
            if {[llength $tracks]} {
                set landings [lmap track $tracks {lindex $landings [lsearch -exact -integer -index 0 $landings $track]}]
            }
            foreach landing $landings {
                lassign $landing track stub_bottom stub_top
                if {[llength $only] && [list $x $track] ni $only} continue
                set stub [list [expr {$x - $landing_half}] $stub_bottom [expr {$x + $landing_half}] $stub_top]
                set via [list [expr {$x - $via_half}] [expr {$row - $via_half}] [expr {$x + $via_half}] [expr {$row + $via_half}]]
                if {![fits m2 $stub $net $reserved] || ![fits v1 $via $net]} continue

                # Grow the bar where the via's Metal1 overhangs it
                set low [expr {$x - $m1_long}]
                set high [expr {$x + $m1_long}]
                set grown {}
                if {$low < $left || $high > $right} {
                    set grown [list [tcl::mathfunc::min $left $low] $bottom [tcl::mathfunc::max $right $high] $top]
                    if {![fits m1 $grown $net]} continue
                }
                if {[llength $grown]} {
                    add m1 {*}$grown $net
                }
                add v1 {*}$via $net
                add m2 {*}$stub $net
                return [list $x [list [concat m2 $stub [list $net]]] $track $rect]
            }
        }
    }
    return ""
}

# Join the verticals of a bridged input on the bridge row
proc layout::bridge {net points reserved} {
    variable g
    set m2_half [expr {[dict get $g m2_width] / 2}]
    set y [dict get $g bridge_y]
    set rect [list [expr {[tcl::mathfunc::min {*}$points] - $m2_half}] [expr {$y - $m2_half}] \
        [expr {[tcl::mathfunc::max {*}$points] + $m2_half}] [expr {$y + $m2_half}]]
    if {![fits m2 $rect $net $reserved]} {
        error "input $net: the Metal2 bridge row is blocked"
    }
    add m2 {*}$rect $net
}

# Metal2 riser from an output via to the ring row, then Metal1 up
proc layout::riser {net x y reserved} {
    variable g
    set m2_half [expr {[dict get $g m2_width] / 2}]
    set m2_long [expr {[dict get $g via_m2_long] / 2}]
    set m1_short [expr {[dict get $g via_m1_short] / 2}]
    set m1_long [expr {[dict get $g via_m1_long] / 2}]
    set via_half [expr {[dict get $g via_size] / 2}]
    set top [dict get $g riser_via]
    set offsets {0}
    for {set step 50} {$step <= 800} {incr step 50} {
        lappend offsets $step -$step
    }
    foreach offset $offsets {
        set column [expr {$x + $offset}]
        set jog [list [expr {[tcl::mathfunc::min $x $column] - $m2_long}] [expr {$y - $m2_half}] \
            [expr {[tcl::mathfunc::max $x $column] + $m2_long}] [expr {$y + $m2_half}]]
        set vertical [list [expr {$column - $m2_half}] [expr {$y - $m2_half}] \
            [expr {$column + $m2_half}] [expr {$top + $m2_long}]]
        set upper [list [expr {$column - $m1_short}] [expr {$top - $m1_long}] \
            [expr {$column + $m1_short}] [dict get $g connector_top]]
        if {![fits m2 $jog $net $reserved] || ![fits m2 $vertical $net $reserved]} continue
        if {![fits m1 $upper $net]} continue
        add m2 {*}$jog $net
        add m2 {*}$vertical $net
        add m1 {*}$upper $net
        add v1 [expr {$column - $via_half}] [expr {$top - $via_half}] [expr {$column + $via_half}] [expr {$top + $via_half}] $net
        return $column
    }
    return ""
}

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

# Plan any cell
proc layout::plan {netlist geometry {width_floor 0}} {
    variable g
    set g $geometry
    set analysis [analyse $netlist]
    if {[dict get $analysis kind] eq "list"} {
        return [plan_list $netlist $analysis $width_floor]
    }
    return [plan_stages $netlist $analysis $width_floor]
}

# Row frame and ring ties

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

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

    # Keep clock nets off the tracks beside VBP where another track will do,
    # because every clock edge couples charge into VBP through them
    if {$kind in {U P1} && $net in $route(clock_nets)} {
        set weight [expr {$weight * $route(clock_factor)}]
    }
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

# Nets that switch on every clock edge: the CLK port and the outputs of
# stages whose every input is such a net
proc layout::clock_nets {stages ports} {
    set found [lsearch -all -inline -exact $ports CLK]
    set grown 1
    while {$grown} {
        set grown 0
        dict for {output stage} $stages {
            if {$output in $found} continue
            set gates [lsort -unique [lmap device [dict get $stage pulldown] {dict get $device gate}]]
            if {[llength $gates] && [llength [lmap gate $gates {expr {$gate in $found ? [continue] : $gate}}]] == 0} {
                lappend found $output
                set grown 1
            }
        }
    }
    return [lsort $found]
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

    # A clock net pays six times as much on the tracks beside VBP
    variable g
    set route(clock_factor) 6
    set route(clock_nets) [expr {[dict exists $g clock_nets] ? [dict get $g clock_nets] : {}}]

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

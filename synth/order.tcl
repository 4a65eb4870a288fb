# Stage order search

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
    # Events keyed so that a span opening at a point sorts before one closing there
    set events {}
    set total 0
    dict for {net span} $spans {
        lassign $span low high count
        if {$count < 2} continue
        lappend events [expr {2 * $low}] [expr {2 * $high + 1}]
        incr total [expr {$high - $low}]
    }
    set depth 0
    set most 0
    foreach event [lsort -integer $events] {
        incr depth [expr {$event % 2 ? -1 : 1}]
        set most [tcl::mathfunc::max $most $depth]
    }
    return [list $most $total]
}

# Stages that each output drives
proc layout::stage_loads {stage_islands} {
    set outputs [dict keys $stage_islands]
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
    return $loads
}

# Shapes of an order, each block facing the side where most of its loads
# are; a load not placed yet counts as the next place
proc layout::order_shapes {order stage_islands loads cacheVar} {
    upvar 1 $cacheVar cache
    set shapes {}
    set position 0
    set next [llength $order]
    foreach output $order {
        set places [lmap other [dict get $loads $output] {
            set place [lsearch -exact $order $other]
            expr {$place < 0 ? $next : $place}
        }]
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
    return $shapes
}

# Neighbour pairs of a failed order beside the stages with a pad on the failed net
proc layout::failed_pairs {order shapes net} {
    set pairs {}
    for {set index 0} {$index < [llength $order]} {incr index} {
        set pads [lindex $shapes $index 1]
        if {![llength [lsearch -all -exact -index 0 $pads $net]]} continue
        foreach other [list [expr {$index - 1}] [expr {$index + 1}]] {
            if {$other < 0 || $other >= [llength $order]} continue
            lappend pairs [lsort [list [lindex $order $index 0] [lindex $order $other 0]]]
        }
    }
    return [lsort -unique $pairs]
}

# Count of an order's neighbour pairs that a failed route named
proc layout::avoided_pairs {order avoid} {
    set count 0
    foreach left [lrange $order 0 end-1] right [lrange $order 1 end] {
        if {[lsort [list [lindex $left 0] [lindex $right 0]]] in $avoid} {
            incr count
        }
    }
    return $count
}

# Candidate stage orders, best quick score first, with the count of orders
# scored. Orders grow one stage at a time, and at each length only the
# order_beam best by the quick score go on, so a length scores at most
# order_beam times the stage count. Up to seven stages no order is
# dropped, and the search is the whole one. Ties keep the order of the
# stage names.
proc layout::stage_orders {stage_islands limit} {
    variable order_beam
    set outputs [dict keys $stage_islands]
    set loads [stage_loads $stage_islands]
    set cache {}
    set count 0
    set width [expr {max(2, [string length [llength $outputs]])}]
    set prefixes [list [list {} {}]]
    for {set length 1} {$length <= [llength $outputs]} {incr length} {
        set scored {}
        foreach prefix $prefixes {
            lassign $prefix order key
            foreach output $outputs {
                if {$output in $order} continue
                set grown [concat $order [list $output]]
                set rank [format "%s%0*d" $key $width [lsearch -exact $outputs $output]]
                lassign [order_score [order_shapes $grown $stage_islands $loads cache]] most total
                lappend scored [list $most $total $rank $grown]
                incr count
            }
        }
        set scored [lsort -ascii -index 2 $scored]
        set scored [lsort -integer -index 1 $scored]
        set scored [lsort -integer -index 0 $scored]
        set prefixes [lmap entry [lrange $scored 0 [expr {$order_beam - 1}]] {list [lindex $entry 3] [lindex $entry 2]}]
    }
    set found {}
    foreach prefix [lrange $prefixes 0 [expr {$limit - 1}]] {
        set shapes [order_shapes [lindex $prefix 0] $stage_islands $loads cache]
        lappend found [list [lmap shape $shapes {lindex $shape 0}] $shapes]
    }
    return [list $found $count]
}

# Put the orders with the fewest avoided neighbour pairs first, in their old order otherwise
proc layout::rerank_orders {orders avoid} {
    set ranked {}
    set index 0
    foreach entry $orders {
        lappend ranked [list [avoided_pairs [lindex $entry 0] $avoid] $index $entry]
        incr index
    }
    return [lmap entry [lsort -integer -index 0 $ranked] {lindex $entry 2}]
}

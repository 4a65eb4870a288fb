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

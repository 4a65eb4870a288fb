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

# Parts of rectangle a outside rectangle b
proc layout::subtract {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    if {$bx1 >= $ax2 || $bx2 <= $ax1 || $by1 >= $ay2 || $by2 <= $ay1} {
        return [list $a]
    }
    set result {}
    if {$by1 > $ay1} {lappend result [list $ax1 $ay1 $ax2 $by1]}
    if {$by2 < $ay2} {lappend result [list $ax1 $by2 $ax2 $ay2]}
    set y1 [tcl::mathfunc::max $ay1 $by1]
    set y2 [tcl::mathfunc::min $ay2 $by2]
    if {$bx1 > $ax1} {lappend result [list $ax1 $y1 $bx1 $y2]}
    if {$bx2 < $ax2} {lappend result [list $bx2 $y1 $ax2 $y2]}
    return $result
}

# The rectangle between two apart rectangles: between their facing edges
# where they face, else between their nearest corners
proc layout::between {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [tcl::mathfunc::max $ax1 $bx1]
    set x2 [tcl::mathfunc::min $ax2 $bx2]
    set y1 [tcl::mathfunc::max $ay1 $by1]
    set y2 [tcl::mathfunc::min $ay2 $by2]
    if {$x1 >= $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 >= $y2} {lassign [list $y2 $y1] y1 y2}
    return [list $x1 $y1 $x2 $y2]
}

# Gaps under the layer's spacing between two apart shapes of one net that no
# third shape of the net closes. The space rules of Metal1 and Metal2 are
# space or notch rules, so such a gap is an error though both sides carry
# the net. Each gap is {net rect corner}, where rect lies between the two
# shapes and corner is 1 when they face each other only across a corner.
proc layout::net_gaps {layer} {
    variable shapes
    set own {}
    foreach shape $shapes {
        if {[lindex $shape 0] eq $layer && [lindex $shape 5] ne ""} {
            dict lappend own [lindex $shape 5] [lrange $shape 1 4]
        }
    }
    set result {}
    dict for {net rects} $own {
        set count [llength $rects]
        for {set i 0} {$i < $count} {incr i} {
            set a [lindex $rects $i]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set b [lindex $rects $j]
                if {[touches $a $b]} continue
                if {[distance $a $b] >= [space_rule $layer $a $b]} continue
                set gap [between $a $b]
                set left [list $gap]
                foreach c $rects {
                    if {![llength $left]} break
                    set left [concat {*}[lmap part $left {subtract $part $c}]]
                }
                if {![llength $left]} continue
                lassign $a ax1 ay1 ax2 ay2
                lassign $b bx1 by1 bx2 by2
                set corner [expr {($bx1 >= $ax2 || $ax1 >= $bx2) && ($by1 >= $ay2 || $ay1 >= $by2)}]
                lappend result [list $net $gap $corner]
            }
        }
    }
    return $result
}

# Close each gap of net_gaps with the rectangle between its shapes. Returns
# the net of the first gap that cannot be closed, or "" when all are closed.
proc layout::close_gaps {layer reserved} {
    foreach gap [net_gaps $layer] {
        lassign $gap net rect corner
        if {$corner || ![fits $layer $rect $net $reserved]} {
            return $net
        }
        add $layer {*}$rect $net
    }
    return ""
}

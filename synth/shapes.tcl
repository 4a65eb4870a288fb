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

# Contact spacing of a planned cell

namespace eval contact_space {
    variable layers {ndc pdc psc nsc pc}
}

# Read planned shapes from a file, one "layer x1 y1 x2 y2 ?net?" a line
proc contact_space::read_shapes {path} {
    if {![file readable $path]} {
        error "shape file $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set shapes {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend shapes [check_shape $line "$path:$number"]
    }
    return $shapes
}

proc contact_space::check_shape {shape where} {
    if {[catch {llength $shape} count] || $count < 5} {
        error "$where: cannot read the shape '$shape'"
    }
    lassign $shape layer x1 y1 x2 y2
    foreach value [list $x1 $y1 $x2 $y2] {
        if {![string is integer -strict $value]} {
            error "$where: '$value' is not a whole number of nanometres"
        }
    }
    if {$x1 >= $x2 || $y1 >= $y2} {
        error "$where: the shape '$shape' has no area"
    }
    return $shape
}

# Smallest space between two contact cuts: the space and the two cuts
proc contact_space::smallest {shapes} {
    variable layers
    set cuts {}
    set index 0
    foreach shape $shapes {
        incr index
        set shape [check_shape $shape "shape $index"]
        if {[lindex $shape 0] in $layers} {
            lappend cuts [lrange $shape 0 4]
        }
    }
    if {[llength $cuts] < 2} {
        error "fewer than two contact cuts to measure"
    }

    # Compare every pair, keeping the first of equal spaces
    set best ""
    set count [llength $cuts]
    for {set first 0} {$first < $count - 1} {incr first} {
        lassign [lindex $cuts $first] layer ax1 ay1 ax2 ay2
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $cuts $second] layer bx1 by1 bx2 by2
            set dx [tcl::mathfunc::max 0 [expr {$bx1 - $ax2}] [expr {$ax1 - $bx2}]]
            set dy [tcl::mathfunc::max 0 [expr {$by1 - $ay2}] [expr {$ay1 - $by2}]]
            set space [expr {sqrt(double($dx) * $dx + double($dy) * $dy)}]
            if {$best eq "" || $space < [lindex $best 0]} {
                set best [list $space [lindex $cuts $first] [lindex $cuts $second]]
            }
        }
    }
    return $best
}

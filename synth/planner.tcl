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
    variable order_beam 5040
    variable stage_spreads {0 0.5 1 1.5 2 3}
}

# Source the steps from this file's folder, inside a lambda so that the
# caller's variables are left alone
apply {{folder} {
    foreach step {shapes analyse frame nmos pmos landings single list legs order blocks sources channel multistage} {
        source [file join $folder $step.tcl]
    }
}} [file dirname [file normalize [info script]]]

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

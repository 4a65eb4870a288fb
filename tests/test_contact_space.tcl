# Contact spacing tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases contacts]
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set output [file join $temporary test_contact_space.[pid]]
file mkdir $output

source [file join $root tech contact_space.tcl]
source [file join $root tech template.tcl]
source [file join $root synth cdl.tcl]

proc case_space {name} {
    set shapes [contact_space::read_shapes [file join $::cases $name.txt]]
    return [format %.0f [lindex [contact_space::smallest $shapes] 0]]
}

puts "contact space: cases in $cases"

tcltest::test at-space {two contacts exactly Cnt.b apart measure 180 nm} -body {
    case_space at_space
} -result 180

tcltest::test below-space {two contacts one grid step closer measure 175 nm} -body {
    case_space below_space
} -result 175

tcltest::test smallest-first {the smallest space is found when it comes first} -body {
    case_space near_first
} -result 200

tcltest::test smallest-last {the smallest space is found when it comes last} -body {
    case_space near_last
} -result 200

tcltest::test one-contact {a single contact is refused, not measured as zero} -body {
    case_space metal_only
} -returnCodes error -result {fewer than two contact cuts to measure}

tcltest::test garbled {a garbled coordinate is refused naming its line} -body {
    case_space garbled
} -returnCodes error -match glob -result {*garbled.txt:3: '34o' is not a whole number of nanometres}

tcltest::test missing {a missing shape file is refused naming it} -body {
    case_space no_such_case
} -returnCodes error -match glob -result {shape file *no_such_case.txt is missing}

# Plan a cell with the synthesiser's planner from a given folder
proc plan_with {synth cell} {
    set rules [template::load_rules [file join $::root build rules sg13g2.tcl]]
    set geometry [template::derive $rules]
    if {[namespace exists ::layout]} {
        namespace delete ::layout
    }
    source [file join $synth planner.tcl]
    set netlist [cdl::read [file join $::root cells $cell.cdl] $cell]
    dict set geometry unit [layout::unit_stage [cdl::read [file join $::root cells csl_inv_1.cdl] csl_inv_1]]
    layout::plan $netlist $geometry
    return [list [lindex [contact_space::smallest $layout::shapes] 0] [expr {round([dict get $rules Cnt.b] * 1000)}]]
}

puts "contact space: planned cells and the contact fault"

foreach cell {csl_inv_1 csl_nand2_1 csl_dffr_1 csl_bias csl_tap csl_fill csl_inv_2 csl_buf_1 csl_tie} {
    tcltest::test planned-$cell "$cell plans every contact at least Cnt.b from the next" -body {
        lassign [plan_with [file join $root synth] $cell] space rule
        expr {$space >= $rule ? "clear" : "closer than Cnt.b: $space"}
    } -result clear
}

tcltest::test fault-contact-grid-step {the contact fault patch, applied to a copy of the planner, puts a contact 5 nm under Cnt.b} -body {
    set copy [file join $::output synth]
    file mkdir $copy
    file copy -force {*}[glob -directory [file join $root synth] *.tcl] $copy
    set patch [file join $root tests faults contact_grid_step.patch]
    puts "  applying [file tail $patch] in $::output"
    exec patch -d $::output -p1 < $patch
    lassign [plan_with $copy csl_inv_1] space rule
    expr {round($rule - $space)}
} -result 5

common::finish "contact space" {file delete -force $::output}

# Metal1 spacing measure tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases m1_space]
set measure [file join $root tech measure_m1_space.py]
set writer [file join $here case_gds.py]
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set output [file join $temporary test_m1_space.[pid]]
file mkdir $output

# Measure at the value of the raised table (M1.b of 0.18 um plus 0.05 um)
set space 0.23

# Run a command, print it, and return its exit status and output lines
proc run {command {settings {}}} {
    puts "  running: [join [concat $settings $command]]"
    set code 0
    if {[catch {exec env {*}$settings {*}$command 2>@1} text options]} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            return -options $options $text
        }
        set code [lindex $errorcode 2]
        regsub {\n?child process exited abnormally$} $text "" text
    }
    return [list $code [split $text \n]]
}

# Write the GDS of a case description into the scratch folder
proc case_gds {name} {
    set description [file join $::cases $name.txt]
    if {![file exists $description]} {
        error "case $description is missing"
    }
    set path [file join $::output $name.gds]
    lassign [run [list $::python $::writer $description $path]] code lines
    if {$code != 0 || ![file exists $path]} {
        error "case $name gave no GDS: [join $lines { }]"
    }
    return $path
}

# Measure files and return the exit status, each verdict line's first word and smallest spacing
proc measure {paths {value ""} {settings {}}} {
    if {$value eq ""} {
        set value $::space
    }
    lassign [run [list $::python $::measure --space $value {*}$paths] $settings] code lines
    set verdicts {}
    foreach line $lines {
        puts "    $line"
        if {[regexp {^(PASS|FAIL) } $line -> verdict]} {
            set smallest -
            regexp {smallest spacing ([0-9.]+) um} $line -> smallest
            lappend verdicts $verdict $smallest
        }
    }
    return [list exit $code {*}$verdicts]
}

proc measure_case {name {value ""}} {
    measure [list [case_gds $name]] $value
}

# Return the output lines of one measure of a case
proc measure_lines {name} {
    lindex [run [list $::python $::measure --space $::space [case_gds $name]]] 1
}

puts "m1_space: cases in $cases, scratch output in $output, Python $python"

# Spacing at the value and under it
puts "m1_space: spacings at and under the value"

tcltest::test at-space {two lines exactly at the value pass} -body {
    measure_case at_space
} -result {exit 0 PASS 0.23}

tcltest::test step-below {two lines one grid step under the value fail} -body {
    measure_case step_below
} -result {exit 1 FAIL 0.225}

tcltest::test step-below-location {a spacing under the value is listed with its cell, place and distance} -body {
    lsearch -inline -glob [measure_lines step_below] "*pair: Metal1 spacing 0.225 um between (0.16, *) and (0.385, *)"
} -match glob -result "*pair: Metal1 spacing 0.225 um*"

tcltest::test notch-at-space {a notch exactly at the value passes} -body {
    measure_case notch_at_space
} -result {exit 0 PASS 0.23}

tcltest::test notch-below {a notch one grid step under the value inside one polygon fails} -body {
    measure_case notch_below
} -result {exit 1 FAIL 0.225}

tcltest::test corner-below {corners 0.2263 um apart fail, because the distance is Euclidean} -body {
    measure_case corner_below
} -result {exit 1 FAIL 0.2263}

tcltest::test hierarchy-below {a spacing to a line of a placed subcell counts} -body {
    measure_case hierarchy_below
} -result {exit 1 FAIL 0.225}

# Smallest spacing
puts "m1_space: smallest spacing"

tcltest::test pairs-small-first {of pairs 0.25 and 0.3 um apart, 0.25 um is the smallest} -body {
    measure_case pairs_small_first
} -result {exit 0 PASS 0.25}

tcltest::test pairs-small-last {listed the other way round, 0.25 um is still the smallest} -body {
    measure_case pairs_small_last
} -result {exit 0 PASS 0.25}

tcltest::test abutting {touching and overlapping boxes merge into one line with no spacing} -body {
    measure_case abutting
} -result {exit 0 PASS -}

# Layers
puts "m1_space: layers"

tcltest::test pin-beside {Metal1 pin and label shapes are not measured} -body {
    measure_case pin_beside
} -result {exit 0 PASS 0.3}

tcltest::test pins-only {a layout without drawn Metal1 fails} -body {
    measure_case pins_only
} -result {exit 1 FAIL -}

# Files that cannot be measured
puts "m1_space: files that cannot be measured"

tcltest::test missing-file {a missing file fails} -body {
    measure [list [file join $output absent.gds]]
} -result {exit 1 FAIL -}

tcltest::test garbled-file {a garbled file fails} -body {
    measure_case garbled
} -result {exit 1 FAIL -}

tcltest::test two-tops {a layout with two top cells fails} -body {
    measure_case two_tops
} -result {exit 1 FAIL -}

tcltest::test one-line-per-file {each file gets its own verdict, and one failure fails the run} -body {
    measure [list [case_gds at_space] [file join $output absent.gds] [case_gds pairs_small_first]]
} -result {exit 1 PASS 0.23 FAIL - PASS 0.25}

tcltest::test zero-value {a spacing value of zero is refused} -body {
    measure [list [case_gds at_space]] 0
} -result {exit 2}

tcltest::test no-klayout {without the klayout module the measure stops and says so} -body {
    set hidden [file join $output hidden klayout]
    write_file [file join $hidden __init__.py] "raise ImportError('hidden for this test')\n"
    lassign [run [list $python $measure --space $space [case_gds at_space]] \
        [list PYTHONPATH=[file dirname $hidden]]] code lines
    puts "    [join $lines "\n    "]"
    list $code [string match "*cannot import the klayout module*" [join $lines]]
} -result {2 1}

common::finish m1_space [list file delete -force $output]

# Block netlist tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases block_netlist]
set netlist [file join $root block csl_counter.v]

# Inputs and outputs of each cell, by the function in the cell table
set pins {
    csl_inv_1 {in {A} out {Y}}
    csl_inv_2 {in {A} out {Y}}
    csl_buf_1 {in {A} out {X}}
    csl_nand2_1 {in {A B} out {Y}}
    csl_tie {in {} out {HI LO}}
    csl_dffr_1 {in {CLK D RESET_B} out {Q}}
    csl_dffs_1 {in {CLK D SET_B} out {Q}}
    csl_edff_1 {in {CLK D DE} out {Q}}
    csl_bias {in {IREF} out {}}
}

# Read the instances of a hand-mapped netlist as {name cell {pin net ...}}
proc read_netlist {path} {
    set text [read_file $path]
    regsub -all {//[^\n]*} $text "" text
    if {![regexp {module\s+\w+\s*\((.*?)\);(.*)endmodule} $text -> ports body]} {
        error "no module in $path"
    }
    set instances {}
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq "" || [regexp {^(wire|input|output)\M} $statement]} {
            continue
        }
        if {![regexp {^(\w+)\s+(\w+)\s*\((.*)\)$} $statement -> cell name connections]} {
            error "unparsed statement: $statement"
        }
        if {![dict exists $::pins $cell]} {
            error "unknown cell $cell of $name"
        }
        set map {}
        foreach connection [split $connections ,] {
            if {![regexp {^\s*\.(\w+)\(([\w\[\]]*)\)\s*$} $connection -> pin net]} {
                error "unparsed connection of $name: $connection"
            }
            dict set map $pin $net
        }
        foreach pin [dict keys $map] {
            if {$pin ni [concat [dict get $::pins $cell in] [dict get $::pins $cell out]]} {
                error "$cell has no pin $pin, at $name"
            }
        }

        # An output may be left open, an input never
        foreach pin [dict get $::pins $cell in] {
            if {![dict exists $map $pin] || [dict get $map $pin] eq ""} {
                error "pin $pin of $name is not connected"
            }
        }
        dict for {pin net} $map {
            if {$net eq ""} {
                dict unset map $pin
            }
        }
        lappend instances [list $name $cell $map]
    }
    return $instances
}

# Check that every net read by a cell has exactly one driver
proc check_drivers {instances inputs} {
    set drivers {}
    foreach net $inputs {
        dict lappend drivers $net input
    }
    foreach instance $instances {
        lassign $instance name cell map
        foreach pin [dict get $::pins $cell out] {
            if {[dict exists $map $pin]} {
                dict lappend drivers [dict get $map $pin] $name
            }
        }
    }
    dict for {net names} $drivers {
        if {[llength $names] > 1} {
            error "net $net has [llength $names] drivers: [join $names {, }]"
        }
    }
    foreach instance $instances {
        lassign $instance name cell map
        foreach pin [dict get $::pins $cell in] {
            if {![dict exists $drivers [dict get $map $pin]]} {
                error "net [dict get $map $pin] at $name/$pin has no driver"
            }
        }
    }
}

# Settle the gates on given flip-flop states, then return the next states
proc settle {instances state inputs} {
    set values [dict merge $inputs $state]
    for {set pass 0} {$pass <= [llength $instances]} {incr pass} {
        set changed 0
        foreach instance $instances {
            lassign $instance name cell map
            switch -- $cell {
                csl_inv_1 - csl_inv_2 {set results [list Y [expr {![dict get $values [dict get $map A]]}]]}
                csl_buf_1 {set results [list X [dict get $values [dict get $map A]]]}
                csl_nand2_1 {set results [list Y [expr {!([dict get $values [dict get $map A]] && [dict get $values [dict get $map B]])}]]}
                csl_tie {set results {HI 1 LO 0}}
                default {continue}
            }
            dict for {pin result} $results {
                if {![dict exists $map $pin]} continue
                set net [dict get $map $pin]
                if {![dict exists $values $net] || [dict get $values $net] != $result} {
                    dict set values $net $result
                    set changed 1
                }
            }
        }
        if {!$changed} {
            return $values
        }
    }
    error "the gates do not settle"
}

# Level of each flip-flop as RESET_B is released: cleared, set, or for
# csl_edff_1, which has no reset, the level its D has in reset (high)
set reset_levels {csl_dffr_1 0 csl_dffs_1 1 csl_edff_1 1}

# Run clock cycles from reset and return Q after each rising edge, with
# the named output beside it when one is given
proc count {path cycles {reset_at {}} {beside {}}} {
    set instances [read_netlist $path]
    check_drivers $instances {CLK RESET_B IREF}
    set flops {}
    foreach instance $instances {
        if {[dict exists $::reset_levels [lindex $instance 1]]} {
            lappend flops $instance
        }
    }
    set state {}
    foreach flop $flops {
        dict set state [dict get [lindex $flop 2] Q] [dict get $::reset_levels [lindex $flop 1]]
    }
    set seen {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set reset [expr {$cycle in $reset_at ? 0 : 1}]
        set values [settle $instances $state [list CLK 0 RESET_B $reset IREF 1]]
        foreach flop $flops {
            lassign $flop name cell map
            set d [dict get $values [dict get $map D]]
            switch -- $cell {
                csl_dffr_1 {set next [expr {[dict get $values [dict get $map RESET_B]] ? $d : 0}]}
                csl_dffs_1 {set next [expr {[dict get $values [dict get $map SET_B]] ? $d : 1}]}
                csl_edff_1 {set next [expr {[dict get $values [dict get $map DE]] ? $d : [dict get $values [dict get $map Q]]}]}
            }
            dict set state [dict get $map Q] $next
        }
        set value 0
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            set value [expr {2 * $value + [dict get $state "Q\[$bit\]"]}]
        }
        lappend seen [expr {$beside eq "" ? $value : [list $value [dict get $state $beside]]}]
    }
    return $seen
}

puts "block_netlist: $netlist"

tcltest::test counts {the counter counts up from reset and wraps after 15} -body {
    count $netlist 18
} -result {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 0 1 2}

tcltest::test reset {a low RESET_B clears the count} -body {
    count $netlist 8 {5}
} -result {1 2 3 4 5 0 1 2}

tcltest::test carry {CARRY_B is low for the cycle after the count reached 15, and after a reset} -body {
    count $netlist 18 {} CARRY_B
} -result {{1 1} {2 1} {3 1} {4 1} {5 1} {6 1} {7 1} {8 1} {9 1} {10 1} {11 1} {12 1} {13 1} {14 1} {15 1} {0 0} {1 1} {2 1}}

tcltest::test carry-reset {a reset at 15 clears the count and sets the enable, and CARRY_B registers the 15} -body {
    count $netlist 17 {15} CARRY_B
} -result {{1 1} {2 1} {3 1} {4 1} {5 1} {6 1} {7 1} {8 1} {9 1} {10 1} {11 1} {12 1} {13 1} {14 1} {15 1} {0 0} {1 1}}

tcltest::test cells {the netlist uses the drawn logic cells, three clock buffers, one tie and one csl_bias} -body {
    set used {}
    foreach instance [read_netlist $netlist] {
        dict incr used [lindex $instance 1]
    }
    lsort -stride 2 $used
} -result {csl_bias 1 csl_buf_1 3 csl_dffr_1 4 csl_dffs_1 1 csl_edff_1 1 csl_inv_1 2 csl_inv_2 1 csl_nand2_1 16 csl_tie 1}

# Netlists that must be refused
puts "block_netlist: netlists that must be refused"

# Write the block netlist with one line changed into the scratch folder
proc faulty_netlist {name} {
    set edits [read_file [file join $::cases edits.tcl]]
    regsub -all -line {^#.*$} $edits "" edits
    set found 0
    foreach {case line changed} $edits {
        if {$case eq $name} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "no edit named $name"
    }
    set lines [split [read_file $::netlist] \n]
    set index [lsearch -exact $lines $line]
    if {$index < 0} {
        error "edit $name: the line is not in the block netlist: $line"
    }
    set path [file join $::scratch $name.v]
    set channel [open $path w]
    puts -nonewline $channel [join [lreplace $lines $index $index $changed] \n]
    close $channel
    return $path
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_block_netlist.[pid]]
file mkdir $scratch

foreach {name message} {
    unknown_cell {unknown cell csl_inv_9*}
    open_input {pin B of x1_out is not connected}
    garbled {unparsed*}
    two_drivers {net c2 has 2 drivers*}
    empty_input {pin A of clock_buffer_low is not connected}
    unknown_pin {csl_inv_2 has no pin Z, at c1_inv}
} {
    tcltest::test refuse-[string map {_ -} $name] "$name is refused" -body {
        count [faulty_netlist $name] 4
    } -returnCodes error -match glob -result $message
}

tcltest::test edit-stale {an edit whose line has left the netlist fails rather than passing} -body {
    set ::netlist [file join $cases edits.tcl]
    set failed [catch {faulty_netlist garbled} message]
    set ::netlist [file join $root block csl_counter.v]
    list $failed [string match "edit garbled: the line is not in the block netlist*" $message]
} -result {1 1}

common::finish block_netlist

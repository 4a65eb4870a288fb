# Unit test runner

package require Tcl 8.6

fconfigure stdout -buffering line

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here -types f test_*.tcl]]

set passed 0
set failed 0
set broken {}

if {![llength $files]} {
    puts "unit: no test_*.tcl files in $here"
    lappend broken "(none found)"
}

foreach path $files {
    set name [file tail $path]
    puts "unit: running $name"
    set start [clock milliseconds]

    # Run the file in its own interpreter and pass its lines on as they come
    if {[catch {open |[list [info nameofexecutable] $path 2>@1] r} channel]} {
        puts "unit: $name cannot start: $channel"
        lappend broken $name
        continue
    }
    set totals {}
    while {[gets $channel line] >= 0} {
        puts "  $line"
        if {[regexp {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $line -> \
                total file_passed file_skipped file_failed]} {
            set totals [list $total $file_passed $file_skipped $file_failed]
        }
    }
    set status 0
    if {[catch {close $channel} message options]} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] eq "CHILDSTATUS"} {
            set status [lindex $errorcode 2]
        } else {
            set status "error: $message"
        }
    }
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]

    if {![llength $totals]} {
        puts "unit: $name printed no tcltest totals (exit $status) after $seconds s"
        lappend broken $name
        continue
    }
    lassign $totals total file_passed file_skipped file_failed
    incr passed $file_passed

    # Count a skipped test as failed, because a check that did not run is no pass
    incr failed [expr {$file_failed + $file_skipped}]
    if {$total == 0} {
        puts "unit: $name ran no tests"
        lappend broken $name
    } elseif {$status != 0 && $file_failed + $file_skipped == 0} {
        puts "unit: $name exited with status $status although no test failed"
        lappend broken $name
    }
    puts "unit: $name: $file_passed passed, $file_failed failed, $file_skipped skipped in $seconds s"
}

if {[llength $broken]} {
    puts "unit: broken test files: [join [lsort -unique $broken] {, }]"
}
puts "unit: $passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]

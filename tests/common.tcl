# Shared test setup

package require Tcl 8.6
package require tcltest
tcltest::configure -verbose {start pass error}

# Flush every line, so a runner reading a pipe sees the progress as it comes
fconfigure stdout -buffering line

namespace eval common {}

# Give Magic a HOME, because Magic 8.3 crashes at start-up without one
if {![info exists ::env(HOME)]} {
    set ::env(HOME) [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
}

# Report the totals and leave with a non-zero status on any failure or skip
proc common::finish {label {cleanup {}}} {
    set total $tcltest::numTests(Total)
    set failed $tcltest::numTests(Failed)
    set skipped $tcltest::numTests(Skipped)
    tcltest::cleanupTests
    if {$cleanup ne ""} {
        uplevel #0 $cleanup
    }
    if {$total == 0 || $failed > 0 || $skipped > 0} {
        puts "$label: FAILED ($failed failed, $skipped skipped of $total)"
        exit 1
    }
    puts "$label: all $total tests passed"
    exit 0
}

# Run a script on a rule table, adding back each rule it asks for, and list those rules
proc common::rules_asked {full rules script} {
    set missing {}
    while {[catch {apply [list rules $script] $rules} message]} {
        if {![regexp {rule (\S+) is missing from the rule table} $message -> name]
                || ![dict exists $full $name] || $name in $missing} {
            return -code error $message
        }
        lappend missing $name
        dict set rules $name [dict get $full $name]
    }
    return $missing
}

# Whole files, bytes as they are
proc read_file {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

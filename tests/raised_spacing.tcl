# Raised Metal1 spacing run

package require Tcl 8.6
package require json

fconfigure stdout -buffering line

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set rule M1.b
set raise 0.05
set table build/rules/sg13g2.tcl
set folder build/raised
set raised_table $folder/rules/sg13g2.tcl
set report_folder build/signoff/csl-raised
set checks {drc lvs abutment}

set pdk_root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]

# Give Magic a HOME, because Magic 8.3 crashes at start-up without one
if {![info exists env(HOME)]} {
    set env(HOME) /tmp
}

proc say {message} {
    puts "raised: $message"
}

proc format_value {value} {
    set text [string trimright [string trimright [format %.4f $value] 0] .]
    return [expr {$text eq "" ? 0 : $text}]
}

# Run one step and print its wall time. A failed step stops the run unless
# the steps after it do not need its result.
set failed_steps {}

proc step {name script {stop 1}} {
    say "== $name"
    set start [clock milliseconds]
    set failed [catch {uplevel 1 $script} message]
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {!$failed} {
        say "== $name took $seconds s"
        return
    }
    say "== $name FAILED after $seconds s: $message"
    lappend ::failed_steps $name
    if {$stop} {
        finish
    }
}

proc finish {} {
    say "took [format %.1f [expr {([clock milliseconds] - $::begin) / 1000.0}]] s"
    if {[llength $::failed_steps]} {
        say "RAISED FAIL ([join $::failed_steps {, }])"
        exit 1
    }
    say "RAISED PASS"
    exit 0
}

# Run a command with its output in a log, and return its exit status
proc run_logged {log command} {
    file mkdir [file dirname $log]
    set program [lindex [lsearch -all -inline -not -regexp $command {^env$|=}] 0]
    set code 0
    if {[catch {exec {*}$command < /dev/null > $log 2>@1} message options]} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "$program did not start: $message"
        }
        set code [lindex $errorcode 2]
    }
    return $code
}

# Pick the lines of a log that say what went wrong
proc log_tail {log pattern} {
    set channel [open $log r]
    set lines [split [read $channel] \n]
    close $channel
    set found [lsearch -all -inline -regexp $lines $pattern]
    if {![llength $found]} {
        set found [lrange $lines end-3 end]
    }
    return [string trim [join $found "; "]]
}

proc read_table {path} {
    if {![file readable $path]} {
        error "rule table $path is missing: run make rules"
    }
    set reader [interp create]
    set failed [catch {
        $reader eval {set rules {}}
        $reader eval [list source $path]
        $reader eval {set rules}
    } rules]
    interp delete $reader
    if {$failed} {
        error "rule table $path cannot be read: $rules"
    }
    return $rules
}

# List the problems of a sign-off report for the central cells. With --only
# the verdict is PARTIAL even when every item passed, so the items are read.
proc judge_report {path code cells views checks} {
    if {![file readable $path]} {
        return [list "signoff wrote no $path (exit $code)"]
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set failed [catch {json::json2dict [read $channel]} report]
    close $channel
    if {$failed} {
        return [list "$path is not valid JSON: $report"]
    }

    set problems {}
    if {$code != 0 || ![dict exists $report verdict] || [dict get $report verdict] ne "PARTIAL"} {
        set verdict [expr {[dict exists $report verdict] ? [dict get $report verdict] : "none"}]
        lappend problems "signoff exited $code with verdict $verdict, not PARTIAL"
    }

    # Check that the run read the views meant
    set inputs [expr {[dict exists $report inputs] ? [dict keys [dict get $report inputs]] : {}}]
    foreach cell $cells {
        if {"$views/$cell.mag" ni $inputs} {
            lappend problems "signoff did not read $views/$cell.mag"
        }
    }

    # Require every item of a central cell to pass, and any other to pass or be open
    foreach check $checks {
        if {![dict exists $report checks $check items]} {
            lappend problems "$check did not run"
            continue
        }
        set items [dict get $report checks $check items]
        set passed {}
        foreach item $items {
            set name [dict get $item name]
            set owner [lindex [split $name /] 0]
            set status [dict get $item status]
            if {$status eq "pass"} {
                lappend passed $name
            } elseif {$owner in $cells || ![dict exists $item pending]} {
                lappend problems "$check $name: $status: [dict get $item text]"
            }
        }
        say "  $check: [llength $passed] of [llength $items] items passed"

        # Abutment judges the cells together, in rows, and names no cell that passes
        if {$check eq "abutment"} {
            if {![llength $passed]} {
                lappend problems "abutment passed no item"
            }
            continue
        }
        foreach cell $cells {
            if {$cell ni $passed} {
                lappend problems "$check has no passing item for $cell"
            }
        }
    }
    return $problems
}

# Stop here when sourced for the procedures alone
if {[info script] ne $::argv0} {
    return
}

set cells $argv
set begin [clock milliseconds]
say "central cells: $cells"

# Start from an empty folder, so no view of an earlier run is judged
file delete -force $folder

step "central cells" {
    if {![llength $cells]} {
        error "no central cells given"
    }
    set missing {}
    foreach cell $cells {
        if {![file exists cells/$cell.cdl]} {
            lappend missing $cell
        }
    }
    if {[llength $missing]} {
        error "no CDL for [join $missing {, }], so the run cannot judge every central cell"
    }
    say "every central cell has its CDL"
}

step "raised rule table" {
    set rules [read_table $table]
    if {![dict exists $rules $rule]} {
        error "$rule is absent from $table"
    }
    set old [dict get $rules $rule]
    if {![string is double -strict $old]} {
        error "$rule in $table is not a number: $old"
    }
    set space [format_value [expr {$old + $raise}]]
    dict set rules $rule $space

    file mkdir [file dirname $raised_table]
    set text "# Copy of $table with $rule raised by $raise um\n"
    foreach name [lsort [dict keys $rules]] {
        append text [list dict set rules $name [dict get $rules $name]] \n
    }
    set channel [open $raised_table w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel

    set written [dict get [read_table $raised_table] $rule]
    if {$written != $space} {
        error "$raised_table holds $rule $written, not $space"
    }
    say "$rule raised from $old to $space um in $raised_table"
}

step "synthesise" {
    set failed {}
    foreach cell $cells {
        set log $folder/logs/synth_$cell.log
        set code [run_logged $log [list env SKELVO_CELL=$cell SKELVO_RULES=$raised_table \
            SKELVO_OUT=$folder/mag SKELVO_LEF=$folder/lef \
            magic -dnull -noconsole -rcfile $magicrc synth/skelvo.tcl]]
        if {$code != 0 || ![file exists $folder/mag/$cell.mag] || ![file exists $folder/lef/$cell.lef]} {
            say "  $cell: FAILED (exit $code): [log_tail $log {error}]"
            lappend failed $cell
        } else {
            say "  $cell: [log_tail $log {is [0-9]+ sites wide}]"
        }
    }
    if {[llength $failed]} {
        error "no raised layout for [join $failed {, }]"
    }
}

step "GDS" {
    set failed {}
    foreach cell $cells {
        set log $folder/logs/gds_$cell.log
        set gds $folder/gds/$cell.gds
        set code [run_logged $log [list env GDS_CELL=$cell GDS_MAG=$folder/mag GDS_OUT=$gds \
            magic -dnull -noconsole -rcfile $magicrc tech/write_gds.tcl]]
        if {$code != 0 || ![file exists $gds]} {
            say "  $cell: FAILED (exit $code): [log_tail $log {error}]"
            lappend failed $cell
        } else {
            say "  $cell: wrote $gds"
        }
    }
    if {[llength $failed]} {
        error "no GDS for [join $failed {, }]"
    }
}

step "sign-off" {
    set command [list signoff run signoff/csl.toml -D variant=raised --only [join $checks ,] \
        --out $report_folder]
    say "running: [join $command]"
    file delete -force $report_folder
    set code 0
    if {[catch {exec {*}$command < /dev/null >@ stdout 2>@ stderr} message options]} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "signoff did not start: $message"
        }
        set code [lindex $errorcode 2]
    }
    set problems [judge_report $report_folder/report.json $code $cells $folder/mag $checks]
    if {[llength $problems]} {
        foreach problem $problems {
            say "  $problem"
        }
        error "[llength $problems] sign-off problems for the central cells"
    }
    say "every drc, lvs and abutment item of the central cells passed"
} 0

step "Metal1 spacing" {
    set space [dict get [read_table $raised_table] $rule]
    set layouts [lmap cell $cells {string cat $folder/gds/$cell.gds}]
    set command [list $python tech/measure_m1_space.py --space $space {*}$layouts]
    say "running: [join $command]"
    if {[catch {exec {*}$command < /dev/null >@ stdout 2>@ stderr} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "the measure did not start: $message"
        }
        error "a Metal1 spacing is under $space um, or a layout could not be measured"
    }
}

finish

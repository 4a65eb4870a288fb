# Review chain check tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set checker [file join $root benches review check_chain.awk]
set cases [file join $here cases review]

# Run the checker on one case and return its exit status
proc check {name} {
    set path [file join $::cases $name.txt]
    if {![file exists $path]} {
        error "case $path is missing"
    }
    if {[catch {exec awk -f $::checker $path} output options]} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            error "awk did not run: $output"
        }
        return $code
    }
    return 0
}

puts "review: chain checker cases"

tcltest::test good {a plausible result passes} -body {check good} -result 0
tcltest::test ratio-at-limit {hand over simulated tpLH of exactly 2.2 passes} -body {check ratio_at_limit} -result 0
tcltest::test ratio-high {a ratio just over 2.2 fails} -body {check ratio_high} -result 1
tcltest::test ratio-low {a ratio just under 1.0 fails} -body {check ratio_low} -result 1
tcltest::test voh-at-limit {VOH 10% over its DC level passes} -body {check voh_at_limit} -result 0
tcltest::test voh-high {VOH just over 10% above its DC level fails} -body {check voh_high} -result 1
tcltest::test vol-high {VOL just over 10 mV above its DC level fails} -body {check vol_high} -result 1
tcltest::test rise-backward {a rising delay taken on a falling edge fails} -body {check rise_backward} -result 1
tcltest::test fall-backward {a falling delay taken on a rising edge fails} -body {check fall_backward} -result 1
tcltest::test missing-hand {a missing hand estimate fails} -body {check missing_hand} -result 1
tcltest::test garbled {an unreadable value fails} -body {check garbled} -result 1
tcltest::test empty {an empty log fails} -body {check empty} -result 1
tcltest::test first-temperature-bad {a bad first temperature fails though the second is good} -body {check first_temperature_bad} -result 1
tcltest::test second-temperature-bad {a bad second temperature fails though the first is good} -body {check second_temperature_bad} -result 1

common::finish review

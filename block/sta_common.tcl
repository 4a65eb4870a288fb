# OpenSTA steps of make sta

# Cells without timing arcs, and the arcs that every other cell must have
# in each Liberty, as from pin, to pin, role and arc count
set sta_arcless {csl_bias csl_tie}
set sta_arcs {
    csl_inv_1 {{A Y combinational 2}}
    csl_inv_2 {{A Y combinational 2}}
    csl_buf_1 {{A X combinational 2}}
    csl_nand2_1 {{A Y combinational 2} {B Y combinational 2}}
    csl_dffr_1 {{CLK Q {Reg Clk to Q} 2} {RESET_B Q {Reg Set/Clr} 1} {CLK D setup 2} {CLK D hold 2}}
    csl_dffs_1 {{CLK Q {Reg Clk to Q} 2} {SET_B Q {Reg Set/Clr} 1} {CLK D setup 2} {CLK D hold 2}}
    csl_edff_1 {{CLK Q {Reg Clk to Q} 2} {CLK D setup 2} {CLK D hold 2} {CLK DE setup 2} {CLK DE hold 2}}
}

proc say {message} {
    puts "sta: $message"
}

# Run a command with its messages caught, print them, and stop on every
# warning that no pattern of allowed matches; return the allowed lines
proc run_quiet {command {allowed {}}} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $command} message]
    set text [sta::redirect_string_end]
    if {$text ne ""} {
        puts -nonewline $text
    }
    if {$failed} {
        error "[lindex $command 0]: $message"
    }
    set kept {}
    foreach line [split $text \n] {
        if {![regexp {^(Warning|Error)} $line]} {
            continue
        }
        set known 0
        foreach pattern $allowed {
            if {[regexp $pattern $line]} {
                set known 1
            }
        }
        if {!$known} {
            error "[lindex $command 0] printed a message that is not understood: $line"
        }
        lappend kept $line
    }
    return $kept
}

# Read one corner's Liberty (from STA_LIB_DIR, lib by default) and a
# netlist, and link it. VBP is the bias of every CSL stage and no Liberty
# pin, so each VBP connection is dropped with a warning, which is allowed.
# Every other pin and every cell must be in the Liberty.
proc read_design {corner verilog top} {
    set folder [expr {[info exists ::env(STA_LIB_DIR)] ? $::env(STA_LIB_DIR) : "lib"}]
    set liberty [file join $folder skelvo_csl_$corner.lib]
    say "liberty $liberty"
    run_quiet [list read_liberty $liberty]
    run_quiet [list read_verilog $verilog]
    set dropped [run_quiet [list link_design $top] {{^Warning 201: .* instance \S+ port VBP not found\.$}}]
    set instances [get_cells *]
    set linked 0
    set cells {}
    foreach instance $instances {
        set cell [get_property $instance ref_name]
        lappend cells $cell
        if {[llength [get_lib_cells -quiet skelvo_csl_$corner/$cell]] == 1} {
            incr linked
        } else {
            say "unlinked [get_full_name $instance] $cell"
        }
    }
    say "link [llength $instances] instances, $linked on Liberty cells, [llength $dropped] VBP pins dropped"
    if {$linked != [llength $instances]} {
        error "[expr {[llength $instances] - $linked}] instances have no cell in $liberty"
    }
    check_arcs $corner [lsort -unique $cells]
}

# Check that every cell of the design has its arcs in the Liberty. Arcs
# beyond the list (recovery, removal, pulse widths) are allowed.
proc check_arcs {corner cells} {
    set found 0
    set wanted 0
    foreach cell $cells {
        if {$cell in $::sta_arcless} {
            continue
        }
        if {![dict exists $::sta_arcs $cell]} {
            error "no arc list for $cell, so its Liberty arcs cannot be checked"
        }
        set sets [[get_lib_cells skelvo_csl_$corner/$cell] timing_arc_sets]
        foreach arc [dict get $::sta_arcs $cell] {
            lassign $arc from to role count
            incr wanted
            set present 0
            foreach set $sets {
                if {[[$set from] name] eq $from && [[$set to] name] eq $to && [$set role] eq $role
                        && [llength [$set timing_arcs]] == $count} {
                    set present 1
                }
            }
            if {!$present} {
                say "missing arc $cell $from to $to ($role, $count edges)"
            }
            incr found $present
        }
    }
    say "arcs $found of $wanted present"
    if {$found != $wanted} {
        error "[expr {$wanted - $found}] Liberty arcs are missing at $corner"
    }
}

# Read the routed parasitics. Two drivers have no net in the SPEF, which
# is allowed: csl_bias's VBP, a special net that OpenRCX does not extract,
# and csl_tie's LO, which is left open.
proc read_parasitics {spef allowed} {
    run_quiet [list read_spef $spef]
    sta::redirect_string_begin
    report_parasitic_annotation -report_unannotated
    set text [sta::redirect_string_end]
    set drivers {}
    set counted 0
    foreach line [split $text \n] {
        if {[regexp {^Found (\d+) unannotated drivers\.$} $line -> count]} {
            set counted 1
        } elseif {[regexp {^Found (\d+) partially unannotated drivers\.$} $line -> partial]} {
            if {$partial != 0} {
                error "$partial drivers are partly annotated by $spef"
            }
        } elseif {[regexp {^ (\S+)$} $line -> pin]} {
            lappend drivers $pin
        } elseif {$line ne ""} {
            error "unparsed line of the parasitic annotation: $line"
        }
    }
    if {!$counted || [llength $drivers] != $count} {
        error "the parasitic annotation report gives no readable count of drivers"
    }
    set drivers [lsort $drivers]
    say "parasitics from $spef, unannotated drivers [join $drivers { }]"
    if {$drivers ne [lsort $allowed]} {
        error "unannotated drivers $drivers, where only $allowed may lack a net in $spef"
    }
}

# Stop on an unconstrained endpoint, a loop or a missing clock
proc check_constraints {} {
    sta::redirect_string_begin
    check_setup -verbose
    set text [string trim [sta::redirect_string_end]]
    if {$text ne ""} {
        puts $text
        error "check_setup found a constraint problem"
    }
}

# Worst slack and end points of each kind of check, or none. Setup and
# hold take in the output ports' checks.
proc worst_checks {} {
    set kinds {setup setup {output setup} setup hold hold {output hold} hold recovery recovery removal removal}
    set worst {}
    foreach delay {max min} {
        foreach path_end [find_timing_paths -path_delay $delay -group_path_count 10000 -endpoint_path_count 1] {
            set role [$path_end check_role]
            if {![dict exists $kinds $role]} {
                error "a $role check is not read by make sta"
            }
            set kind [dict get $kinds $role]
            set slack [get_property $path_end slack]
            if {![dict exists $worst $kind] || $slack < [lindex [dict get $worst $kind] 0]} {
                dict set worst $kind [list $slack [get_full_name [get_property $path_end startpoint]] \
                    [get_full_name [get_property $path_end endpoint]]]
            }
        }
    }
    dict set worst pulse_width [worst_pulse_width]
    return $worst
}

# Read the worst pulse width check, which has no Tcl command of its own
proc worst_pulse_width {} {
    sta::redirect_string_begin
    report_check_types -min_pulse_width -digits 4
    set text [sta::redirect_string_end]
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+) \((high|low)\)\s+[-0-9.]+\s+[-0-9.]+\s+([-0-9.]+) \((MET|VIOLATED)\)$} \
                $line -> pin level slack]} {
            if {$found ne ""} {
                error "two pulse width lines where one is reported"
            }
            set found [list $slack $pin $level]
        } elseif {[regexp {^(\S+) \((high|low)\)} $line]} {
            error "unparsed pulse width line: $line"
        }
    }
    return $found
}

# Print one line for each kind of check
proc print_checks {corner worst} {
    foreach kind {setup hold recovery removal pulse_width} {
        if {[dict exists $worst $kind] && [dict get $worst $kind] ne ""} {
            lassign [dict get $worst $kind] slack start end
            say [format "result %s %s %.3f %s %s" $corner $kind $slack $start $end]
        } else {
            say "result $corner $kind none"
        }
    }
}

# Pass when every data check and pulse width holds at the clock's period
proc meets {clock period} {
    create_clock -name $clock -period $period [get_ports $clock]
    set worst [worst_checks]
    foreach kind {setup hold pulse_width} {
        if {[dict exists $worst $kind] && [dict get $worst $kind] ne ""
                && [lindex [dict get $worst $kind] 0] < 0} {
            return 0
        }
    }
    return 1
}

# Find the least period by bisection to 1 ps, as the register bench does
# with its wrong bits, and put the clock back at the period given
proc least_period {clock period} {
    set high $period
    while {![meets $clock $high]} {
        set high [expr {2 * $high}]
        if {$high > 8 * $period} {
            error "the checks fail up to a period of [expr {8 * $period}] ns"
        }
    }
    set low 0.0
    while {$high - $low > 0.001} {
        set middle [expr {($low + $high) / 2}]
        if {[meets $clock $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    create_clock -name $clock -period $period [get_ports $clock]
    return $high
}

# Report the worst paths, print every check's worst slack and the least
# period of CLK, and return that period
proc report_design {corner period} {
    report_checks -path_delay max -fields {slew cap input_pins} -digits 3
    report_checks -path_delay min -fields {slew cap input_pins} -digits 3
    print_checks $corner [worst_checks]
    set least [least_period CLK $period]
    say [format "result %s period %.3f" $corner $least]
    return $least
}

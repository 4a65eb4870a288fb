# Place and route of the csl block

set block_name csl_counter
set here [file dirname [file normalize [info script]]]
set lef_dir [file normalize $::env(BLOCK_LEF)]
set rules_path [file normalize $::env(BLOCK_RULES)]
set out [file normalize $::env(BLOCK_WORK)]
set reports [file join $out reports]
set tech_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set rcx_rules [file normalize $::env(BLOCK_RCX_RULES)]
set cells {}
foreach path [lsort [glob -directory $lef_dir csl_*.lef]] {
    if {[file tail $path] ne "csl_site.lef"} {
        lappend cells [file rootname [file tail $path]]
    }
}
file mkdir $reports

# Floorplan sizes: rows, tap column steps and margins in um
set rows 7
set tap_steps 2
set margin_x 4.80
set margin_y 5.04
set density 0.65
set seed 1

proc step {name} {
    puts "flow: == $name"
}

# Read the kit's technology, the site and the cells
step read
read_lef $tech_lef
read_lef [file join $lef_dir csl_site.lef]
foreach cell $cells {
    read_lef [file join $lef_dir $cell.lef]
}
read_verilog [file join $here $block_name.v]
link_design $block_name

# Space the tap columns so that no point of a row lies further from a tap
# than the kit's latch-up distance (LU.a, LU.b), and check that the widest
# cell fits between two taps
step floorplan
source [file join $here platform tapcell.tcl]
set rules {}
source $rules_path
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
foreach lib [[ord::get_db] getLibs] {
    set site [$lib findSite csl_site]
    if {$site ne "NULL"} {
        set site_width [expr {[$site getWidth] / double($dbu)}]
        set row_height [expr {[$site getHeight] / double($dbu)}]
    }
}
set tap_width [expr {[[[ord::get_db] findMaster csl_tap] getWidth] / double($dbu)}]
set widest 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set widest [expr {max($widest, [[$inst getMaster] getWidth] / double($dbu))}]
}
set tap_pitch [csl_tap_pitch $rules $tap_width $site_width $widest]
puts [format "flow: tap columns %.2f um apart, widest cell %.2f um" $tap_pitch $widest]
set core_width [expr {$tap_steps * $tap_pitch + $tap_width}]
set core_height [expr {$rows * $row_height}]
initialize_floorplan -site csl_site \
    -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
source [file join $here platform make_tracks.tcl]

# Place the tap columns
step taps
csl_place_taps csl_tap $tap_pitch

# Draw the power grid
step grid
source [file join $here platform pdn.tcl]
pdngen

# Place the pins on Metal3 and Metal4
step pins
place_pins -hor_layers Metal3 -ver_layers Metal4 -min_distance 0.96

# Place the cells and fill every gap, with csl_tap wherever four sites are
# free, because its MP_CAP decouples VBP where csl_fill holds none
step place
global_placement -density $density -skip_io
detailed_placement
filler_placement {csl_tap csl_fill}
check_placement -verbose
global_connect

# Route on Metal3 and Metal4 alone and reach each pin by a Via2 onto its
# Metal2 landing. The VBP track cuts every Metal2 column at each row, and
# the abstracts carry no Via1 cuts, so a router's Via1 on a Metal1 pin can
# merge with or crowd the cell's own. A Via2 must lie wholly inside the
# pin, which keeps it off the 0.2 um Metal2 bars of the flip-flop, where
# its pad reaches the next bar.
step route
set_routing_layers -signal Metal3-Metal4
global_route -congestion_report_file [file join $reports congestion.rpt]
detailed_route -output_drc [file join $reports route_drc.rpt] \
    -via_in_pin_bottom_layer Metal2 -via_in_pin_top_layer Metal2 \
    -or_seed $seed -verbose 1

# List every supply pin that is off its net or that check_power_grid
# finds unconnected
step supply
set supply [open [file join $reports supply.rpt] w]
puts $supply "# supply pins of $block_name"
foreach net_name {VDD GND SUB VBP} {
    set net [[ord::get_db_block] findNet $net_name]
    set pins 0
    set open {}
    foreach inst [[ord::get_db_block] getInsts] {
        set iterm [$inst findITerm $net_name]
        if {$iterm eq "NULL"} {
            continue
        }
        incr pins
        if {$net eq "NULL" || [$iterm getNet] ne $net} {
            lappend open [$inst getName]
        }
    }
    set errors [file join $reports grid_$net_name.rpt]
    file delete $errors
    # VBP has no block pin, because csl_bias drives it inside the block
    set terminals [expr {$net_name eq "VBP" ? "-dont_require_terminals" : ""}]
    set failed [catch {check_power_grid -net $net_name {*}$terminals -error_file $errors} message]
    if {[file exists $errors]} {
        set channel [open $errors r]
        set kind ""
        foreach line [split [read $channel] \n] {
            if {[regexp {^violation type: (.*)$} $line -> kind]} {
                continue
            }
            if {$kind eq "Unconnected instance" && [regexp {srcs: inst:(\S+)} $line -> name]} {
                lappend open $name
            }
        }
        close $channel
    }
    puts $supply "net $net_name pins $pins grid [expr {$failed ? "fail" : "pass"}]"
    foreach name [lsort -unique $open] {
        puts $supply "open $net_name $name"
    }
}
close $supply

# Count instances, area and utilisation
step summary
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set counts {}
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    dict incr counts [$master getName]
    set area [expr {double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    if {[$master getName] ne "csl_fill"} {
        set cell_area [expr {$cell_area + $area}]
    }
}
set summary [open [file join $reports summary.rpt] w]
foreach name [lsort [dict keys $counts]] {
    puts $summary [format "instances %-12s %d" $name [dict get $counts $name]]
}
puts $summary [format "core_area_um2 %.2f" $core_area]
puts $summary [format "cell_area_um2 %.2f" $cell_area]
puts $summary [format "utilisation_pct %.1f" [expr {100.0 * $cell_area / $core_area}]]
close $summary

# Write the routed views
step write
write_db [file join $out $block_name.odb]
write_def [file join $out $block_name.def]

# Extract the routed wiring with the kit platform's OpenRCX rules, after
# the views are written, so that nothing it adds to the database reaches them
step extract
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rcx_rules
write_spef [file join $out $block_name.spef]

# Write the routed netlist without taps and fillers, which have no timing
write_verilog -remove_cells {csl_tap csl_fill} [file join $out $block_name.v]
puts "flow: done"

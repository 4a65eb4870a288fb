# skelvo cell synthesiser
#
# Run one cell per call, always with standard input from /dev/null:
#   SKELVO_CELL=csl_inv_1 magic -dnull -noconsole -rcfile <kit magicrc> synth/skelvo.tcl </dev/null
# Magic exits 0 after a Tcl error once its input ends, so the whole body
# runs under catch and leaves with exit status 1 on any error.

proc skelvo_setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "environment variable $name is not set"
    }
    return $default
}

# Paint the planned shapes into the current cell
proc skelvo_paint {shapes} {
    set order {nwell ndiff pdiff psd nsd poly ndc pdc psc nsc pc m1 v1 m2}
    set magic_type {v1 via1}
    foreach layer $order {
        foreach shape $shapes {
            if {[lindex $shape 0] ne $layer} continue
            lassign $shape name x1 y1 x2 y2
            box [skelvo_um $x1] [skelvo_um $y1] [skelvo_um $x2] [skelvo_um $y2]
            paint [expr {[dict exists $magic_type $layer] ? [dict get $magic_type $layer] : $layer}]
        }
    }
    foreach shape $shapes {
        if {[lindex $shape 0] ni $order} {
            error "internal: layer [lindex $shape 0] has no paint order"
        }
    }
}

# Rewrite a file through a script of the variable text
proc skelvo_rewrite {path script} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set text [eval $script]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc skelvo_um {nm} {
    return [format "%.3fum" [expr {$nm / 1000.0}]]
}

proc skelvo_main {} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set cell [skelvo_setting SKELVO_CELL ""]
    set kit [skelvo_setting SKELVO_KIT ihp-sg13g2]
    if {$kit ne "ihp-sg13g2"} {
        error "kit '$kit' is not supported: skelvo draws for ihp-sg13g2 only"
    }
    if {[tech name] ne $kit} {
        error "Magic has loaded the technology '[tech name]', not $kit"
    }
    set rule_path [skelvo_setting SKELVO_RULES [file join $root build rules sg13g2.tcl]]
    set cdl_path [skelvo_setting SKELVO_CDL [file join $root cells $cell.cdl]]
    set out_dir [file normalize [skelvo_setting SKELVO_OUT [file join $root build mag]]]
    set lef_dir [file normalize [skelvo_setting SKELVO_LEF [file join $root build lef]]]

    source [file join $root tech template.tcl]
    source [file join $root synth cdl.tcl]
    source [file join $root synth planner.tcl]

    # Plan
    set rules [template::load_rules $rule_path]
    # Template choices of a sizing study point replace the committed ones
    set overrides {}
    if {[info exists ::env(SKELVO_TEMPLATE)]} {
        set overrides $::env(SKELVO_TEMPLATE)
    }
    set geometry [template::derive $rules $overrides]
    set netlist [cdl::read $cdl_path $cell]

    # Unit stage, which sizes every stage in unit currents
    set unit_path [skelvo_setting SKELVO_UNIT [file join $root cells csl_inv_1.cdl]]
    dict set geometry unit [layout::unit_stage [cdl::read $unit_path csl_inv_1]]
    set plan [layout::plan $netlist $geometry]
    set width [dict get $plan width]
    set height [dict get $geometry row_height]
    puts "skelvo: $cell is [expr {$width / [dict get $geometry site_width]}] sites wide"
    if {$width > [dict get $geometry max_cell_width]} {
        puts "skelvo: warning: $cell is wider than the\
            [expr {[dict get $geometry max_cell_width] / [dict get $geometry site_width]}] sites that fit between a block's tap columns"
    }

    # Paint
    drc off
    load $cell -silent
    select top cell
    erase *
    skelvo_paint $layout::shapes

    # Label and order the ports as the CDL does
    set vbp_class input
    foreach device [dict get $netlist devices] {
        if {[dict get $device drain] eq "VBP"} {
            set vbp_class output
        }
    }
    set index 0
    foreach port [dict get $netlist ports] {
        set found 0
        foreach entry $layout::labels {
            lassign $entry net layer x1 y1 x2 y2
            if {$net ne $port} continue
            box [skelvo_um $x1] [skelvo_um $y1] [skelvo_um $x2] [skelvo_um $y2]
            label $net c $layer
            port make [incr index]
            switch -- $net {
                VDD {port use power; port class inout}
                GND - SUB {port use ground; port class inout}
                VBP {port use signal; port class $vbp_class}
                default {
                    port use signal
                    port class [expr {$net in [dict keys [dict get $plan landings]] ? "input" : "output"}]
                }
            }
            set found 1
            break
        }
        if {!$found} {
            error "port $port of $cell has no label in the layout"
        }
    }

    # Abstract properties
    # FIXED_BBOX takes the current units, which the kit's magicrc sets to microns
    property FIXED_BBOX "0 0 [expr {$width / 1000.0}] [expr {$height / 1000.0}]"
    # Mark a cell without devices as a spacer, the class by which placers know a filler
    property LEFclass [expr {[llength [dict get $netlist devices]] ? "CORE" : "CORE SPACER"}]
    property LEFsite csl_site
    property LEFsymmetry "X Y"
    property generated_by "synth/skelvo.tcl from cells/$cell.cdl"

    # Save into a scratch folder, fix the timestamp, then rename into place
    set scratch [file join $out_dir .scratch-$cell]
    file delete -force $scratch
    file mkdir $scratch $lef_dir
    set ::skelvo_scratch $scratch

    # Save by the bare cell name, so the .mag and the LEF macro carry no path
    set here [pwd]
    cd $scratch
    set failed [catch {
        save $cell
        lef write $cell -pinonly
    } message options]
    cd $here
    if {$failed} {
        return -options $options $message
    }
    foreach suffix {mag lef} {
        if {![file exists [file join $scratch $cell.$suffix]]} {
            error "Magic wrote no $cell.$suffix"
        }
    }
    skelvo_rewrite [file join $scratch $cell.mag] {regsub -line {^timestamp [0-9]+$} $text {timestamp 0}}
    set header "# Generated by synth/skelvo.tcl (Magic lef write) from cells/$cell.cdl\n"
    skelvo_rewrite [file join $scratch $cell.lef] "string cat [list $header] \$text"
    file rename -force [file join $scratch $cell.mag] [file join $out_dir $cell.mag]
    file rename -force [file join $scratch $cell.lef] [file join $lef_dir $cell.lef]
    file delete -force $scratch
    puts "skelvo: wrote [file join $out_dir $cell.mag] and [file join $lef_dir $cell.lef]"
}

if {[catch {skelvo_main} message]} {
    puts stderr "skelvo: error: $message"
    if {[info exists ::skelvo_scratch]} {
        file delete -force $::skelvo_scratch
    }
    exit 1
}
quit -noprompt

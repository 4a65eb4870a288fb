# Synthesiser tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set cells [file join $root cells]
set table_path [file join $root build rules sg13g2.tcl]
set driver [file join $root synth skelvo.tcl]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set output [file join $temporary test_synth.[pid]]
file mkdir $output

# Keep settings of the calling shell away from the driver runs
foreach name [array names env SKELVO_*] {
    unset env($name)
}

source [file join $root tech template.tcl]
source [file join $root tech rules.tcl]
source [file join $root synth cdl.tcl]
source [file join $root synth planner.tcl]

# Derive the row on the real table, and stop every test that needs it when it is missing
proc real_rules {} {
    if {![file readable $::table_path]} {
        error "rule table $::table_path is missing: build it with tclsh tech/rules.tcl"
    }
    return [template::load_rules $::table_path]
}

proc geometry {} {
    set geometry [template::derive [real_rules]]
    dict set geometry unit [layout::unit_stage [cell_netlist csl_inv_1]]
    set layout::g $geometry
    return $geometry
}

proc cell_netlist {cell} {
    cdl::read [file join $::cells $cell.cdl] $cell
}

# Plan of a drawn cell at the real rules, made once for the whole file: the
# plan is returned, and the shapes, labels and geometry that it left are set
# again on every call. plan-repeat-* sets a fresh plan beside it, and a test
# that changes the netlist or the rules plans of its own.
proc planned {cell} {
    set geometry [geometry]
    if {![info exists ::planned_cells($cell)]} {
        set plan [layout::plan [cell_netlist $cell] $geometry]
        set ::planned_cells($cell) [list $plan $layout::shapes $layout::labels $layout::g]
    }
    lassign $::planned_cells($cell) plan layout::shapes layout::labels layout::g
    return $plan
}

proc case_path {name} {
    file join $::cases cdl $name.cdl
}

proc names {devices} {
    lmap device $devices {dict get $device name}
}

# Every file under a folder, hidden ones included
proc files_under {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder -types f * .*] {
        lappend found $path
    }
    foreach path [glob -nocomplain -directory $folder -types d * .*] {
        if {[file tail $path] in {. ..}} continue
        lappend found {*}[files_under $path]
    }
    return $found
}

puts "synth: cases in $cases, scratch output in $output"

# CDL reader
puts "synth: CDL reader"

tcltest::test cdl-inv {csl_inv_1 reads as three devices on six ports} -body {
    set netlist [cell_netlist csl_inv_1]
    set device [lindex [dict get $netlist devices] 0]
    list [dict get $netlist ports] [names [dict get $netlist devices]] \
        [dict get $device type] [dict get $device w] [dict get $device l] [dict get $device ng]
} -result {{Y A VDD GND SUB VBP} {MP_SRC MN_DIODE MN_IN} pmos 1600 1500 2}

tcltest::test cdl-nand2 {csl_nand2_1 reads as six devices on seven ports} -body {
    set netlist [cell_netlist csl_nand2_1]
    list [dict get $netlist ports] [names [dict get $netlist devices]]
} -result {{Y A B VDD GND SUB VBP} {MP_SRC MN_DIODE MN_IN_A0 MN_IN_B0 MN_IN_A1 MN_IN_B1}}

tcltest::test cdl-tap {csl_tap reads as one PMOS capacitor} -body {
    set netlist [cell_netlist csl_tap]
    set device [lindex [dict get $netlist devices] 0]
    list [dict get $netlist ports] [names [dict get $netlist devices]] \
        [dict get $device drain] [dict get $device gate] [dict get $device w] [dict get $device l]
} -result {{VDD GND SUB VBP} MP_CAP VDD VBP 800 1010}

tcltest::test cdl-fill {csl_fill reads as the four rail ports and no devices} -body {
    set netlist [cell_netlist csl_fill]
    list [dict get $netlist ports] [llength [dict get $netlist devices]]
} -result {{VDD GND SUB VBP} 0}

tcltest::test cdl-bias {csl_bias reads as two NMOS and two PMOS devices on five ports} -body {
    set netlist [cell_netlist csl_bias]
    list [dict get $netlist ports] [names [dict get $netlist devices]] \
        [lmap device [dict get $netlist devices] {dict get $device type}]
} -result {{IREF VDD GND SUB VBP} {MN_REF MN_MIR MP_BIAS MP_CAP} {nmos nmos pmos pmos}}

tcltest::test cdl-continued {continued lines read the same as the hand CDL} -body {
    set continued [cdl::read [case_path continued] csl_inv_1]
    set hand [cell_netlist csl_inv_1]
    list [expr {[dict get $continued ports] eq [dict get $hand ports]}] \
        [expr {[dict get $continued devices] eq [dict get $hand devices]}]
} -result {1 1}

# Every entry: test name, case file, cell, expected message
set cdl_errors [list \
    cdl-garbled [file join $cases garbled.cdl] csl_inv_1 \
        "[file join $cases garbled.cdl]:5: device 'MN_IN' needs drain, gate, source, bulk and a model" \
    cdl-not-mos [case_path not_mos] csl_inv_1 \
        "[case_path not_mos]:5: 'RLOAD Y GND 10k' is not a MOS device" \
    cdl-bad-parameter [case_path bad_parameter] csl_inv_1 \
        "[case_path bad_parameter]:4: cannot read the parameter 'ng' of MN_DIODE" \
    cdl-unknown-model [case_path unknown_model] csl_inv_1 \
        "[case_path unknown_model]:5: device MN_IN uses the unknown model 'sg13_hv_nmos'" \
    cdl-no-length [case_path no_length] csl_inv_1 \
        "[case_path no_length]:5: device MN_IN has no l" \
    cdl-bad-number [case_path bad_number] csl_inv_1 \
        "[case_path bad_number]:5 (MN_IN w): cannot read the number '1.6.8u'" \
    cdl-continued-bad [case_path continued_bad] csl_inv_1 \
        "[case_path continued_bad]:5 (MN_IN w): cannot read the number '1.6x8u'" \
    cdl-no-ends [case_path no_ends] csl_inv_1 \
        "[case_path no_ends]: subcircuit csl_inv_1 has no .ENDS" \
    cdl-not-found [file join $cells csl_inv_1.cdl] csl_absent \
        "[file join $cells csl_inv_1.cdl]: subcircuit csl_absent not found" \
    cdl-file-missing [case_path absent] csl_inv_1 \
        "CDL file [case_path absent] is missing"]

foreach {name path cell message} $cdl_errors {
    tcltest::test $name "[file tail $path] is refused with its cause" -body {
        cdl::read $path $cell
    } -returnCodes error -result $message
}

tcltest::test cdl-negative-width {a negative width is refused naming its line} -body {
    if {[catch {cdl::read [case_path negative_width] csl_inv_1} message]} {
        return "refused: $message"
    }
    set device [lindex [dict get $message devices] end]
    return "read: [dict get $device name] w [dict get $device w]"
} -match glob -result "refused: [case_path negative_width]:5*"

# Device analysis
puts "synth: device analysis"

tcltest::test analyse-inv {csl_inv_1 is one stage on Y} -body {
    geometry
    set analysis [layout::analyse [cell_netlist csl_inv_1]]
    set stages [dict get $analysis stages]
    set stage [dict get $stages Y]
    list [dict get $analysis kind] [dict keys $stages] [dict get $stage source name] \
        [dict get $stage diode name] [names [dict get $stage pulldown]]
} -result {stages Y MP_SRC MN_DIODE MN_IN}

tcltest::test analyse-nand2 {csl_nand2_1 is one stage with four pull-down devices} -body {
    geometry
    set analysis [layout::analyse [cell_netlist csl_nand2_1]]
    set stages [dict get $analysis stages]
    set stage [dict get $stages Y]
    list [dict get $analysis kind] [dict keys $stages] [dict get $stage source name] \
        [dict get $stage diode name] [lsort [names [dict get $stage pulldown]]]
} -result {stages Y MP_SRC MN_DIODE {MN_IN_A0 MN_IN_A1 MN_IN_B0 MN_IN_B1}}

tcltest::test analyse-tap {csl_tap takes the device-list path} -body {
    geometry
    set analysis [layout::analyse [cell_netlist csl_tap]]
    list [dict get $analysis kind] [names [dict get $analysis devices]]
} -result {list MP_CAP}

tcltest::test analyse-bias {csl_bias takes the device-list path with all four devices} -body {
    geometry
    set analysis [layout::analyse [cell_netlist csl_bias]]
    list [dict get $analysis kind] [names [dict get $analysis devices]]
} -result {list {MN_REF MN_MIR MP_BIAS MP_CAP}}

tcltest::test analyse-fill {csl_fill takes the device-list path with no devices} -body {
    geometry
    set analysis [layout::analyse [cell_netlist csl_fill]]
    list [dict get $analysis kind] [llength [dict get $analysis devices]]
} -result {list 0}

tcltest::test analyse-empty-with-input {a cell with no devices and a port beside the rails is refused naming the port} -body {
    geometry
    layout::analyse [cdl::read [case_path empty_with_input] csl_fill]
} -returnCodes error -result {cell csl_fill has no devices, so its ports A would stay unconnected}

tcltest::test analyse-fill-no-vbp {a filler without its VBP port is refused naming the port} -body {
    geometry
    layout::analyse [cdl::read [case_path fill_no_vbp] csl_fill]
} -returnCodes error -result {cell csl_fill has no VBP port}

tcltest::test analyse-two-sources {a node with two MP_SRC devices is refused naming the node} -body {
    geometry
    layout::analyse [cdl::read [file join $cases two_sources.cdl] csl_inv_1]
} -returnCodes error -result {node Y fits neither path: it has 2 MP_SRC devices (MP_SRC0, MP_SRC1)}

# Unit currents
puts "synth: unit currents"

# Unit currents of each stage of a cell
proc units {netlist} {
    geometry
    set stages [dict get [layout::analyse $netlist] stages]
    lsort -stride 2 [concat {*}[lmap node [dict keys $stages] {list $node [dict get $stages $node k]}]]
}

tcltest::test units-library {every stage of the drawn cells has its count of unit currents} -body {
    lmap cell {csl_inv_1 csl_nand2_1 csl_inv_2 csl_buf_1 csl_tie csl_dffr_1 csl_dffs_1 csl_edff_1} {
        list $cell [units [cell_netlist $cell]]
    }
} -result {{csl_inv_1 {Y 1}} {csl_nand2_1 {Y 1}} {csl_inv_2 {Y 2}} {csl_buf_1 {X 2 XB 1}} {csl_tie {HI 1 LO 1}} {csl_dffr_1 {CK 1 CKB 2 M 1 MB 1 Q 1 R 1 SB 1}} {csl_dffs_1 {CK 1 CKB 2 M 1 MB 1 Q 1 S 1 SB 1}} {csl_edff_1 {CK 1 CKB 2 DEB 1 M 1 MN 1 Q 1 SB 1 XB 1}}}

tcltest::test units-by-fingers {a source of four fingers in one device carries two unit currents} -body {
    units [cdl::read [case_path double_by_fingers] csl_inv_2]
} -result {Y 2}

tcltest::test units-nand2 {a two-deep branch at two unit currents takes four legs} -body {
    units [cdl::read [case_path double_nand2] csl_nand2_2]
} -result {Y 2}

foreach {name message} {
    double_diode_unit {stage Y: MP_SRC carries 2 unit currents, so MN_DIODE must be 600 nm wide and 260 nm long, not 300 by 260 nm}
    double_diode_narrow {stage Y: MP_SRC carries 2 unit currents, so MN_DIODE must be 600 nm wide and 260 nm long, not 590 by 260 nm}
    double_diode_wide {stage Y: MP_SRC carries 2 unit currents, so MN_DIODE must be 600 nm wide and 260 nm long, not 610 by 260 nm}
    double_diode_long {stage Y: MP_SRC carries 2 unit currents, so MN_DIODE must be 600 nm wide and 260 nm long, not 600 by 270 nm}
    double_input_unit {stage Y: MP_SRC carries 2 unit currents, so the legs of A must sum to 3120 nm at 260 nm long, not 1560 nm at 260 nm}
    double_input_wide {stage Y: MP_SRC carries 2 unit currents, so the legs of A must sum to 3120 nm at 260 nm long, not 3140 nm at 260 nm}
    double_source_partial {stage Y: MP_SRC is 2400 nm wide, not a whole number of 1600 nm unit sources}
    double_source_long {stage Y: MP_SRC is 1510 nm long, and the unit source 1500 nm}
} {
    tcltest::test units-refuse-[string map {_ -} $name] "$name is refused naming the stage" -body {
        units [cdl::read [case_path $name] csl_inv_2]
    } -returnCodes error -result $message
}

tcltest::test units-refuse-three-legs {a two-deep branch of three legs at two unit currents is refused} -body {
    units [cdl::read [case_path double_nand2_three_legs] csl_nand2_2]
} -returnCodes error -result {stage Y: MP_SRC carries 2 unit currents, so the legs of A & B must sum to 6240 nm at 260 nm long, not 4680 nm at 260 nm}

tcltest::test units-no-unit {a stage cell planned with no unit stage is refused} -body {
    set geometry [geometry]
    dict unset geometry unit
    layout::plan [cell_netlist csl_inv_2] $geometry
} -returnCodes error -result {cell csl_inv_2: no unit stage is given, so its stages cannot be sized}

tcltest::test units-unit-two-stages {a unit cell of two stages is refused} -body {
    layout::unit_stage [cdl::read [case_path unit_two_stages] csl_inv_1]
} -returnCodes error -result {unit stage csl_inv_1: not a cell of one stage}

tcltest::test units-unit-no-input {a unit cell whose stage has no pull-down is refused} -body {
    layout::unit_stage [cdl::read [case_path unit_no_input] csl_inv_1]
} -returnCodes error -result {unit stage csl_inv_1: its pull-down is not one input}

tcltest::test units-unit-two-inputs {a unit cell whose pull-down has two inputs is refused} -body {
    layout::unit_stage [cell_netlist csl_nand2_1]
} -returnCodes error -result {unit stage csl_nand2_1: its pull-down is not one input}

# Euler trails
puts "synth: Euler trails"

proc finger {name drain source} {
    dict create name $name drain $drain source $source gate G w 420 l 130 type nmos
}

# Problems of one trail: a finger used twice or not at all, or a broken link
proc trail_problems {trail fingers} {
    set problems {}
    set used {}
    if {[llength $trail] != 2 * [llength $fingers] + 1} {
        lappend problems "length [llength $trail]"
    }
    for {set index 1} {$index < [llength $trail]} {incr index 2} {
        set finger [lindex $trail $index]
        set ends [list [dict get $finger drain] [dict get $finger source]]
        set link [list [lindex $trail [expr {$index - 1}]] [lindex $trail [expr {$index + 1}]]]
        if {$ends ne $link && [lreverse $ends] ne $link} {
            lappend problems "[dict get $finger name] does not join $link"
        }
        lappend used [dict get $finger name]
    }
    if {[lsort $used] ne [lsort [names $fingers]]} {
        lappend problems "fingers used: $used"
    }
    return $problems
}

tcltest::test trails-chain {every trail of a chain uses each finger exactly once} -body {
    set fingers [list [finger F1 a b] [finger F2 b c] [finger F3 c d]]
    set trails [layout::trails $fingers]
    set problems {}
    foreach trail $trails {
        lappend problems {*}[trail_problems $trail $fingers]
    }
    list [llength $trails] [lsort [lmap trail $trails {lindex $trail 0}]] $problems
} -result {2 {a d} {}}

tcltest::test trails-legs {the two legs of csl_nand2_1 close into trails over all four fingers} -body {
    set fingers [list [finger A0 Y X0] [finger B0 X0 GND] [finger A1 Y X1] [finger B1 X1 GND]]
    set trails [layout::trails $fingers]
    set problems {}
    foreach trail $trails {
        lappend problems {*}[trail_problems $trail $fingers]
        if {[lindex $trail 0] ne [lindex $trail end]} {
            lappend problems "open trail from [lindex $trail 0]"
        }
    }
    list [expr {[llength $trails] > 0}] $problems
} -result {1 {}}

tcltest::test trails-split {two separate fingers have no trail} -body {
    layout::trails [list [finger F1 a b] [finger F2 c d]]
} -result {}

# Planner
puts "synth: planner"

foreach cell {csl_inv_1 csl_nand2_1 csl_dffr_1 csl_bias csl_tap csl_fill csl_inv_2 csl_buf_1 csl_tie csl_dffs_1 csl_edff_1} {
    tcltest::test plan-$cell "$cell plans to whole sites with every shape on the grid" -body {
        set plan [planned $cell]
        set width [dict get $plan width]
        set off_grid {}
        foreach shape $layout::shapes {
            foreach value [lrange $shape 1 4] {
                if {![string is integer -strict $value] || $value % 5} {
                    lappend off_grid $shape
                    break
                }
            }
        }
        list [expr {$width > 0 && $width % 480 == 0}] [expr {[llength $layout::shapes] > 0}] $off_grid
    } -result {1 1 {}}

    tcltest::test plan-repeat-$cell "$cell plans to the same shapes a second time" -body {
        set first [planned $cell]
        set shapes $layout::shapes
        set labels $layout::labels
        set second [layout::plan [cell_netlist $cell] [geometry]]
        list [expr {$first eq $second}] [expr {$shapes eq $layout::shapes}] [expr {$labels eq $layout::labels}]
    } -result {1 1 1}
}

tcltest::test plan-wide-finger {an NMOS finger wider than the NMOS band is refused naming the device} -body {
    set geometry [geometry]
    if {[catch {layout::plan [cdl::read [case_path wide_finger] csl_inv_1] $geometry} message]} {
        return "refused: $message"
    }
    set lowest [tcl::mathfunc::min {*}[lmap shape $layout::shapes {
        expr {[lindex $shape 0] eq "ndiff" ? [lindex $shape 2] : [continue]}
    }]]
    return "planned: NMOS active from y $lowest nm, band from [dict get $geometry nmos_bottom] nm"
} -match glob -result {refused: *MN_IN*}

# Device-list path
puts "synth: device-list path"

tcltest::test plan-bias-devices {csl_bias has two NMOS islands of gates and four PMOS fingers in one diffusion} -body {
    set geometry [geometry]
    layout::plan [cell_netlist csl_bias] $geometry
    set counts {}
    foreach shape $layout::shapes {
        dict incr counts [lindex $shape 0]
    }
    set nmos_gates 0
    foreach shape $layout::shapes {
        lassign $shape layer x1 y1 x2 y2 net
        if {$layer eq "poly" && $net eq "IREF" && $x2 - $x1 == 2000} {incr nmos_gates}
    }
    list ndiff [dict get $counts ndiff] pdiff [dict get $counts pdiff] nmos_gates $nmos_gates
} -result {ndiff 1 pdiff 1 nmos_gates 2}

tcltest::test plan-bias-iref {IREF is labelled on its free Metal2 landing over the pad row} -body {
    set geometry [geometry]
    set plan [layout::plan [cell_netlist csl_bias] $geometry]
    set point [dict get $plan landings IREF]
    lassign [lsearch -inline -index 0 $layout::labels IREF] net layer x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {$y1 <= [dict get $geometry gate_row] && $y2 >= [dict get $geometry gate_row] ? [dict get $geometry gate_row] : $y1}]
    set landing [lindex [dict get $plan reserved] 0]
    set blocked {}
    foreach shape $layout::shapes {
        if {[lindex $shape 0] eq "m2" && [lindex $shape 5] ne "IREF" &&
            [layout::distance [lrange $shape 1 4] [lrange $landing 1 4]] < [template::rule M2.b]} {
            lappend blocked $shape
        }
    }
    set site [dict get $geometry site_width]
    list $layer [expr {$x == $point}] [expr {$y == [dict get $geometry gate_row]}] \
        [expr {($point - $site / 2) % $site}] [lindex $landing 0] [lindex $landing 5] \
        [expr {[list $x1 $y1 $x2 $y2] eq [lrange $landing 1 4]}] $blocked
} -result {m2 1 1 0 m2 IREF 1 {}}

tcltest::test plan-pmos-gate-edge {the outer PMOS gates of the device-list cells keep pmos_gate_edge from the cell sides} -body {
    set geometry [geometry]
    set result {}
    foreach cell {csl_bias csl_tap} {
        set plan [layout::plan [cell_netlist $cell] $geometry]
        set lefts {}
        set rights {}
        foreach shape $layout::shapes {
            lassign $shape layer x1 y1 x2 y2 net
            if {$layer eq "poly" && $y1 < [dict get $geometry pmos_bottom] && $y2 > [dict get $geometry pmos_bottom]} {
                lappend lefts $x1
                lappend rights $x2
            }
        }
        set margin [tcl::mathfunc::min [tcl::mathfunc::min {*}$lefts] \
            [expr {[dict get $plan width] - [tcl::mathfunc::max {*}$rights]}]]
        lappend result $cell [expr {$margin >= [dict get $geometry pmos_gate_edge]}]
    }
    return $result
} -result {csl_bias 1 csl_tap 1}

tcltest::test plan-tap-longest {csl_tap's MP_CAP is the longest gate that its four sites hold} -body {
    set geometry [geometry]
    set netlist [cell_netlist csl_tap]
    set width [dict get [layout::plan $netlist $geometry] width]

    # Lengthen the gate by one grid step
    set device [lindex [dict get $netlist devices] 0]
    dict set device l [expr {[dict get $device l] + [dict get $geometry grid]}]
    dict set netlist devices [list $device]
    list [expr {$width / [dict get $geometry site_width]}] \
        [expr {[dict get [layout::plan $netlist $geometry] width] > $width}]
} -result {4 1}

tcltest::test plan-bias-wide-finger {a mirror finger taller than the NMOS band is refused naming the device} -body {
    layout::plan [cdl::read [case_path bias_wide_finger] csl_bias] [geometry]
} -returnCodes error -result {NMOS finger MN_MIR.0 of 2000 nm exceeds the 1680 nm NMOS band}

tcltest::test plan-bias-open-drain {an NMOS drain on a net with no list-path route is refused naming the net} -body {
    layout::plan [cdl::read [case_path bias_open_drain] csl_bias] [geometry]
} -returnCodes error -match glob -result {*net OUT: an NMOS drain that is neither GND, VBP nor a diode has no route*}

# Filler
puts "synth: filler"

# Shapes of one layer and net in the last plan
proc shapes_of {layer net} {
    lmap shape $layout::shapes {
        expr {[lindex $shape 0] eq $layer && [lindex $shape 5] eq $net ? [lrange $shape 1 4] : [continue]}
    }
}

# Whether one shape runs from the left side to the right side over a height
proc spans {rects width low high} {
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x1 <= 0 && $x2 >= $width && $y1 <= $low && $y2 >= $high} {
            return 1
        }
    }
    return 0
}

tcltest::test plan-fill-site {csl_fill plans to exactly one site} -body {
    set geometry [geometry]
    set plan [layout::plan [cell_netlist csl_fill] $geometry]
    expr {[dict get $plan width] == [dict get $geometry site_width]}
} -result 1

tcltest::test plan-fill-rails {the fill's rails, GND rail and VBP track run across its whole width} -body {
    set geometry [geometry]
    set width [dict get [layout::plan [cell_netlist csl_fill] $geometry] width]
    set height [dict get $geometry row_height]
    set rail [dict get $geometry rail_half]
    set vbp [dict get $geometry vbp_y]
    set vbp_half [dict get $geometry vbp_half]
    list VDD [spans [shapes_of m1 VDD] $width [expr {$height - $rail}] [expr {$height + $rail}]] \
        SUB [spans [shapes_of m1 SUB] $width -$rail $rail] \
        GND [spans [shapes_of m1 GND] $width [dict get $geometry gnd_rail_bottom] [dict get $geometry gnd_rail_top]] \
        VBP [spans [shapes_of m2 VBP] $width [expr {$vbp - $vbp_half}] [expr {$vbp + $vbp_half}]]
} -result {VDD 1 SUB 1 GND 1 VBP 1}

tcltest::test plan-fill-ties {the fill ties one ptap column from the SUB strip to the ring strip, with a contact in each} -body {
    set geometry [geometry]
    set width [dict get [layout::plan [cell_netlist csl_fill] $geometry] width]
    set tap [dict get $geometry tap_half]
    set ring [dict get $geometry ring_row]
    set rows {}
    foreach rect [shapes_of psc SUB] {
        lassign $rect x1 y1 x2 y2
        lappend rows [expr {($y1 + $y2) / 2}]
    }
    set devices [lmap shape $layout::shapes {
        expr {[lindex $shape 0] in {ndiff pdiff poly} ? $shape : [continue]}
    }]
    list column [expr {[list -$tap 0 [expr {$width + $tap}] $ring] in [shapes_of psd SUB]}] \
        contacts [expr {[lsort -integer $rows] eq [list 0 $ring]}] devices [llength $devices]
} -result {column 1 contacts 1 devices 0}

tcltest::test plan-fill-capacitor {the shortest PMOS capacitor of the finger limit needs three sites, so csl_fill has none} -body {
    set geometry [geometry]
    set device [lindex [dict get [cell_netlist csl_tap] devices] 0]
    dict set device w [dict get $geometry pmos_finger_max]
    dict set device l [template::rule Gat.a]

    # Sites for its active and for its gate's pSD
    lassign [layout::chain_width [layout::pmos_order [list $device]]] pmos_width span
    set need [tcl::mathfunc::max [expr {$pmos_width + 2 * [dict get $geometry pmos_edge]}] \
        [expr {$span + 2 * [dict get $geometry pmos_gate_edge]}]]
    set site [dict get $geometry site_width]
    expr {($need + $site - 1) / $site}
} -result 3

tcltest::test plan-fill-well {the fill's NWell reaches NW.e past both sides, as every cell's does} -body {
    set geometry [geometry]
    set width [dict get [layout::plan [cell_netlist csl_fill] $geometry] width]
    set side [dict get $geometry nwell_side]
    expr {[shapes_of nwell VDD] eq [list [list -$side [dict get $geometry nwell_bottom] \
        [expr {$width + $side}] [dict get $geometry nwell_top]]]}
} -result 1

tcltest::test walls-apart {the two walls of every cell with devices stand apart} -body {
    set geometry [geometry]
    set merged {}
    foreach cell {csl_inv_1 csl_nand2_1 csl_dffr_1 csl_bias csl_tap} {
        set width [dict get [planned $cell] width]
        lappend merged $cell [layout::walls_merge $width]
    }
    return $merged
} -result {csl_inv_1 0 csl_nand2_1 0 csl_dffr_1 0 csl_bias 0 csl_tap 0}

# Walls of a cell this wide: the gap between their actives, and whether they merge
proc walls_at {rules width} {
    set layout::g [template::derive $rules]
    list [expr {$width - 2 * [dict get $layout::g tap_half]}] [layout::walls_merge $width]
}

tcltest::test walls-merge-implant {on the kit's rules pSD.b sets the limit: walls 5 nm narrower merge} -body {
    set rules [real_rules]
    list [walls_at $rules 670] [walls_at $rules 665]
} -result {{370 0} {365 1}}

tcltest::test walls-merge-active {with Act.b raised over the implant limit, Act.b sets it} -body {
    set rules [real_rules]
    dict set rules Act.b 0.5
    list [walls_at $rules 800] [walls_at $rules 795]
} -result {{500 0} {495 1}}

# Pin landings
puts "synth: pin landings"

# Signal pins of a plan without a Metal2 bar on a site column that holds a Via2 on a landing track
proc missing_landings {cell} {
    set geometry [geometry]
    set netlist [cell_netlist $cell]
    planned $cell
    set site [dict get $geometry site_width]
    set via2 [expr {[template::rule V2.a] / 2 + [template::rule V2.c1]}]
    set row [dict get $geometry gate_row]
    set missing {}
    foreach pin [dict get $netlist ports] {
        if {$pin in {VDD GND SUB VBP}} continue
        set found 0
        foreach shape $layout::shapes {
            lassign $shape layer x1 y1 x2 y2 net
            if {$layer ne "m2" || $net ne $pin} continue
            set x [expr {($x1 + $x2) / 2}]
            if {($x - $site / 2) % $site || $x2 - $x1 < [dict get $geometry m2_width]} continue
            set holds 0
            foreach landing [dict get $geometry landings] {
                set track [lindex $landing 0]
                if {$y1 <= $track - $via2 && $y2 >= $track + $via2} {set holds 1}
            }
            set via 0
            set clear 1
            foreach other $layout::shapes {
                lassign $other other_layer ox1 oy1 ox2 oy2 other_net
                if {$other_layer eq "v1" && $other_net eq $pin && $ox1 >= $x1 && $ox2 <= $x2 && $oy1 <= $row && $oy2 >= $row} {
                    set via 1
                }
                if {$other_layer eq "m2" && $other_net ne $pin &&
                    [layout::distance [lrange $shape 1 4] [list $ox1 $oy1 $ox2 $oy2]] < [template::rule M2.b]} {
                    set clear 0
                }
            }
            if {$holds && $via && $clear} {
                set found 1
                break
            }
        }
        if {!$found} {
            lappend missing $pin
            continue
        }

        # The port label, and so the abstract's pin, is that bar alone
        set label [lsearch -inline -index 0 $layout::labels $pin]
        if {[lrange $label 1 end] ne [concat m2 [lrange $shape 1 4]]} {
            lappend missing "$pin label"
        }
    }
    return $missing
}

foreach cell {csl_inv_1 csl_nand2_1 csl_dffr_1 csl_bias csl_dffs_1 csl_edff_1} {
    tcltest::test pin-landings-$cell "every signal pin of $cell has a clear Metal2 bar on a site column under a Metal3 track" -body {
        missing_landings $cell
    } -result {}
}

# Landing for a lone pad at x 2640 beside a Metal2 shape of another net whose left edge is at the given x
proc landing_beside {left} {
    set layout::g [geometry]
    layout::reset
    set row [dict get $layout::g gate_row]
    set pad [dict get $layout::g pad_half]
    set rect [list [expr {2640 - $pad}] [expr {$row - $pad}] [expr {2640 + $pad}] [expr {$row + $pad}]]
    layout::add m1 {*}$rect A
    set other [list m2 $left 1800 [expr {$left + 200}] 2800 B]
    lindex [layout::pin_landing A [list $rect] [list $other]] 0
}

tcltest::test landing-space-at {a landing M2.b from another net's Metal2 takes the column over its pad} -body {
    set geometry [geometry]
    landing_beside [expr {2640 + [dict get $geometry landing_half] + [template::rule M2.b]}]
} -result 2640

tcltest::test landing-space-past {a landing 5 nm closer than M2.b moves to the next column} -body {
    set geometry [geometry]
    landing_beside [expr {2640 + [dict get $geometry landing_half] + [template::rule M2.b] - 5}]
} -result 2160

tcltest::test landing-none {a pad whose every landing column is taken has no landing} -body {
    set layout::g [geometry]
    layout::reset
    set row [dict get $layout::g gate_row]
    set rect [list 2490 [expr {$row - 150}] 2790 [expr {$row + 150}]]
    layout::add m1 {*}$rect A
    layout::pin_landing A [list $rect] [list [list m2 1500 1800 3800 2800 B]]
} -result {}

# Plan with every landing refused, to see the message that names the pin
proc plan_without_landings {cell} {
    rename layout::pin_landing layout::pin_landing_kept
    proc layout::pin_landing {args} {return ""}
    set failed [catch {layout::plan [cell_netlist $cell] [geometry]} message]
    rename layout::pin_landing {}
    rename layout::pin_landing_kept layout::pin_landing
    list $failed [regexp {pin [A-Z_]+ has no free Metal2 landing on a site column} $message]
}

tcltest::test landing-refused-stage {a one-stage cell with no landing fails naming the pin} -body {
    plan_without_landings csl_inv_1
} -result {1 1}

tcltest::test landing-refused-list {a device-list cell with no landing fails naming the pin} -body {
    plan_without_landings csl_bias
} -result {1 1}

# Multi-stage planner
puts "synth: multi-stage planner"

proc dffr_stage {output} {
    geometry
    set netlist [cell_netlist csl_dffr_1]
    set analysis [layout::analyse $netlist]
    return [list [dict get [dict get $analysis stages] $output] [dict get $netlist ports]]
}

tcltest::test analyse-dffr {csl_dffr_1 is seven stages, each with its MP_SRC and diode} -body {
    geometry
    set stages [dict get [layout::analyse [cell_netlist csl_dffr_1]] stages]
    lmap node [lsort [dict keys $stages]] {
        list $node [dict get $stages $node source name] [dict get $stages $node diode name] \
            [llength [dict get $stages $node pulldown]]
    }
} -result {{CK MP_CK MN_CK_DIODE 1} {CKB MP_CKB MN_CKB_DIODE 1} {M MP_M MN_M_DIODE 2} {MB MP_MB MN_MB_DIODE 12} {Q MP_Q MN_Q_DIODE 2} {R MP_R MN_R_DIODE 1} {SB MP_SB MN_SB_DIODE 12}}

tcltest::test legs-master {the master AOI splits into six legs of two 1.56 um fingers} -body {
    lassign [dffr_stage MB] stage ports
    lmap leg [layout::legs $stage MB $ports] {list [dict get $leg gates] [dict get $leg w]}
} -result {{{D CKB} 1560} {{D CKB} 1560} {{M CK} 1560} {{M CK} 1560} {{D M} 1560} {{D M} 1560}}

tcltest::test legs-inner-node {a contacted node under three branches is refused naming the stage and the node} -body {
    geometry
    set netlist [cdl::read [case_path inner_node] csl_aoi_inner]
    set stage [dict get [dict get [layout::analyse $netlist] stages] MB]
    layout::legs $stage MB [dict get $netlist ports]
} -returnCodes error -match glob -result {stage MB: finger * ends on X, so the pull-down is not a set of legs from MB to GND}

tcltest::test legs-mixed-widths {legs of two widths in one stage are refused with both sizes} -body {
    geometry
    set netlist [cdl::read [case_path mixed_legs] csl_mixed]
    set stage [dict get [dict get [layout::analyse $netlist] stages] Y]
    layout::legs $stage Y [dict get $netlist ports]
} -returnCodes error -result {stage Y: pull-down fingers differ in size (840 1680 nm wide, 130 nm long)}

# Diode and input device in one stepped active
proc stepped_island {} {
    set netlist [cell_netlist csl_nand2_1]
    set stages [dict get [layout::analyse $netlist] stages]
    set output [lindex [dict keys $stages] 0]
    set candidates [layout::stage_candidates [dict get $stages $output] $output [dict get $netlist ports]]
    return [layout::place_islands [lindex $candidates 0] 0]
}

tcltest::test stepped-island-first {csl_nand2_1's first candidate puts its diode in the network's active, beside a shared column} -body {
    set geometry [geometry]
    set placed [stepped_island]
    set widths [lsort -unique -integer [lmap gate [dict get $placed gates] {dict get $gate w}]]
    list [llength $widths] [llength [dict get $placed actives]]
} -result {2 5}

tcltest::test stepped-island-gap {the narrow gate keeps Gat.d from the wide active, its neighbours Cnt.f} -body {
    set geometry [geometry]
    set placed [stepped_island]
    set half [expr {[dict get $geometry contact] / 2}]
    set gaps {}
    foreach gate [dict get $placed gates] {
        if {![dict get $gate diode]} continue
        lassign [layout::neighbours $gate [dict get $placed columns]] left right
        foreach column [list $left $right] {
            if {$column eq ""} continue
            set gap [expr {$column eq $left ? [dict get $gate left] - [dict get $column x] - $half : [dict get $column x] - $half - [dict get $gate right]}]
            set shared [expr {[dict get $column top] - [dict get $column bottom] > [dict get $gate w]}]
            lappend gaps $shared $gap
        }
    }
    set step [expr {max([template::rule Cnt.f], [template::rule Cnt.c] + [template::rule Gat.d])}]
    list [lsort -stride 2 -integer -index 0 $gaps] $step
} -result {{0 110 1 140} 140}

tcltest::test runs-hand-count {pad groups of a hand-counted sequence: neighbours of one net share a bar} -body {
    list [layout::sequence_runs {{D CKB} {CKB D} {D M} {M D}}] [layout::sequence_runs {{A B} {C D}}] \
        [layout::sequence_runs {{A A} {A A}}]
} -result {5 4 1}

tcltest::test arrange-master-either-order {the master legs arrange to 8 pad groups from the CDL order and from its reverse} -body {
    lassign [dffr_stage MB] stage ports
    set legs [layout::legs $stage MB $ports]
    list [layout::sequence_runs [layout::leg_sequence $legs]] \
        [layout::sequence_runs [layout::leg_sequence [layout::arrange_legs $legs]]] \
        [layout::sequence_runs [layout::leg_sequence [layout::arrange_legs [lreverse $legs]]]]
} -result {9 8 8}

tcltest::test island-pitch-raised {at M1.b raised by 0.05 um the gates of a contacted pair keep two pad halves and M1.b apart} -body {
    set rules [real_rules]
    dict set rules M1.b [expr {[dict get $rules M1.b] + 0.05}]
    set layout::g [template::derive $rules]
    lassign [dffr_stage MB] stage ports
    set layout::g [template::derive $rules]
    set island [lindex [layout::stage_islands $stage MB $ports] 0]
    set placed [layout::place_island $island 0 MB]
    set xs [lmap gate [dict get $placed gates] {dict get $gate x}]
    set pitches {}
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        lappend pitches [expr {$b - $a}]
    }
    expr {[tcl::mathfunc::min {*}$pitches] >= 2 * [dict get $layout::g pad_half] + 230}
} -result 1

tcltest::test plan-dffr-ring-ties {no point of the csl_dffr_1 ring strip is further than LU.d from a ring contact} -body {
    set geometry [geometry]
    set plan [planned csl_dffr_1]
    set width [dict get $plan width]
    set ring [dict get $geometry ring_row]
    set xs {}
    foreach shape $layout::shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "psc" && $y1 < $ring && $y2 > $ring} {
            lappend xs [expr {($x1 + $x2) / 2}]
        }
    }
    set xs [lsort -integer $xs]
    set tap [dict get $geometry tap_half]
    set gaps [list [expr {[lindex $xs 0] + $tap}] [expr {$width + $tap - [lindex $xs end]}]]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        lappend gaps [expr {($b - $a) / 2}]
    }
    expr {[tcl::mathfunc::max {*}$gaps] <= round([dict get [real_rules] LU.d] * 1000)}
} -result 1

tcltest::test plan-dffr-metal2 {csl_dffr_1 keeps Metal2 off the rails and off the VBP track but for VBP itself} -body {
    set geometry [geometry]
    planned csl_dffr_1
    set vbp_low [expr {[dict get $geometry vbp_y] - [dict get $geometry vbp_half]}]
    set vbp_high [expr {[dict get $geometry vbp_y] + [dict get $geometry vbp_half]}]
    set bad {}
    foreach shape $layout::shapes {
        lassign $shape layer x1 y1 x2 y2 net
        if {$layer ne "m2" || $net eq "VBP"} continue
        if {$y1 < [dict get $geometry gnd_rail_top] + [dict get $geometry m2_space]
                || ($y2 > $vbp_low - [dict get $geometry m2_space] && $y1 < $vbp_high + [dict get $geometry m2_space])
                || $y2 > [dict get $geometry row_height] - [dict get $geometry rail_half] - [dict get $geometry m2_space]} {
            lappend bad $shape
        }
    }
    set bad
} -result {}

# VBP capacitors in the PMOS band
puts "synth: VBP capacitors"

proc with_capacitor {netlist name length} {
    set device [dict create name $name drain VDD gate VBP source VDD bulk VDD model sg13_lv_pmos \
        type pmos ng 1 m 1 w 800 l $length]
    dict lappend netlist devices $device
    return $netlist
}

tcltest::test analyse-dffr-capacitors {csl_dffr_1's capacitors are taken apart from its seven stages} -body {
    geometry
    set analysis [layout::analyse [cell_netlist csl_dffr_1]]
    list [llength [dict keys [dict get $analysis stages]]] [names [dict get $analysis capacitors]]
} -result {7 MP_DCAP0}

tcltest::test clock-nets-dffr {CLK, CKB and CK of csl_dffr_1 switch on every clock edge, and no data net does} -body {
    geometry
    set netlist [cell_netlist csl_dffr_1]
    layout::clock_nets [dict get [layout::analyse $netlist] stages] [dict get $netlist ports]
} -result {CK CKB CLK}

tcltest::test clock-nets-none {a cell without a CLK port has no clock nets} -body {
    geometry
    set netlist [cell_netlist csl_buf_1]
    layout::clock_nets [dict get [layout::analyse $netlist] stages] [dict get $netlist ports]
} -result {}

tcltest::test clock-nets-mixed {a stage with one clock input and one data input is no clock net} -body {
    set stages [dict create \
        A [dict create pulldown [list [dict create gate CLK]]] \
        B [dict create pulldown [list [dict create gate A] [dict create gate D]]] \
        C [dict create pulldown [list [dict create gate A] [dict create gate A]]]]
    layout::clock_nets $stages {Q CLK D}
} -result {A C CLK}

tcltest::test plan-dffr-clock-tracks {csl_dffr_1's clock nets run along the tracks beside VBP only in two short CK jogs} -body {
    set geometry [geometry]
    planned csl_dffr_1
    set tracks [layout::tracks]
    set bad {}
    foreach track {U P1} {
        if {![dict exists $tracks $track]} continue
        set y [lindex [dict get $tracks $track] 1]
        foreach shape $layout::shapes {
            lassign $shape layer x1 y1 x2 y2 net
            if {$layer ne "m2" || $net ni {CK CKB CLK}} continue
            if {$y1 <= $y && $y <= $y2 && $x2 - $x1 > $y2 - $y1} {
                lappend bad [list $track $net [expr {$x2 - $x1}]]
            }
        }
    }
    set bad
} -result {{U CK 1530} {U CK 900}}

tcltest::test plan-dffr-capacitors {csl_dffr_1 keeps 76 sites, and its capacitor's active stands Act.b from the source on its left and meets the side piece on its right} -body {
    set geometry [geometry]
    set netlist [cell_netlist csl_dffr_1]
    set plan [planned csl_dffr_1]
    set actives [lsort -integer -index 0 [lmap shape $layout::shapes {
        expr {[lindex $shape 0] eq "pdiff" ? [list [lindex $shape 1] [lindex $shape 3]] : [continue]}
    }]]
    set result [list [expr {[dict get $plan width] / [dict get $geometry site_width]}]]
    foreach device [dict get $netlist devices] {
        if {![string match MP_DCAP* [dict get $device name]]} continue
        set length [lindex [layout::chain_width [list [list $device 0]]] 0]
        set index [lsearch -exact -integer [lmap active $actives {expr {[lindex $active 1] - [lindex $active 0]}}] $length]
        lassign [lindex $actives $index] left right
        lappend result [dict get $device name] [expr {$left - [lindex $actives $index-1 1]}] \
            [expr {[lindex $actives $index+1 0] - $right}]
    }
    set result
} -result {76 MP_DCAP0 210 0}

tcltest::test plan-dffr-capacitor-longer {MP_DCAP0 one grid step longer is refused naming it, and the cell is not widened} -body {
    set geometry [geometry]
    set netlist [cell_netlist csl_dffr_1]
    set devices {}
    foreach device [dict get $netlist devices] {
        if {[dict get $device name] eq "MP_DCAP0"} {
            dict set device l [expr {[dict get $device l] + [dict get $geometry grid]}]
        }
        lappend devices $device
    }
    dict set netlist devices $devices
    layout::plan $netlist $geometry
} -returnCodes error -match glob -result {capacitor MP_DCAP0 needs * nm of PMOS active, and the widest free span of the PMOS band holds * nm}

tcltest::test plan-capacitor-no-span {a capacitor in a cell whose PMOS band is full is refused naming it} -body {
    layout::plan [cdl::read [case_path capacitor_too_long] csl_buf_cap] [geometry]
} -returnCodes error -result {capacitor MP_DCAP needs 20680 nm of PMOS active, and the PMOS band has no free span}

tcltest::test plan-capacitor-one-stage {a capacitor in a one-stage cell is refused naming it} -body {
    layout::plan [with_capacitor [cell_netlist csl_inv_1] MP_DCAP 1000] [geometry]
} -returnCodes error -result {capacitor MP_DCAP: a VBP capacitor is placed only in a cell of several stages}

# Outer PMOS actives of every stage cell reach pmos_edge at both sides
foreach cell {csl_inv_1 csl_nand2_1 csl_dffr_1} {
    tcltest::test pmos-sides-$cell "$cell stretches its outer PMOS actives to the side margins" -body {
        set geometry [geometry]
        set plan [planned $cell]
        set lefts {}
        set rights {}
        foreach shape $layout::shapes {
            lassign $shape layer x1 y1 x2 y2
            if {$layer ne "pdiff"} continue
            lappend lefts $x1
            lappend rights $x2
        }
        set edge [dict get $geometry pmos_edge]
        list [expr {[tcl::mathfunc::min {*}$lefts] - $edge}] [expr {[dict get $plan width] - $edge - [tcl::mathfunc::max {*}$rights]}]
    } -result {0 0}
}

tcltest::test needed-list {every rule that the planner reads is on the needed list of the rule builder} -body {
    set full [real_rules]
    set rules {}
    foreach name $rules::needed {
        dict set rules $name [dict get $full $name]
    }

    # Add back each rule that is asked for, to list them all in one run
    common::rules_asked $full $rules {
        set geometry [template::derive $rules]
        dict set geometry unit [layout::unit_stage [cell_netlist csl_inv_1]]
        foreach cell {csl_inv_1 csl_nand2_1 csl_dffr_1 csl_bias csl_tap csl_fill csl_inv_2 csl_buf_1 csl_tie} {
            layout::plan [cell_netlist $cell] $geometry
        }
    }
} -result {}

# Stage order search

# Stage islands of a cell as the multi-stage planner builds them
proc stage_islands_of {netlist} {
    set analysis [layout::analyse $netlist]
    dict set layout::g strap_bottom [expr {[dict get $layout::g gnd_rail_top] + [dict get $layout::g m1_space]}]
    set islands {}
    foreach output [lsort [dict keys [dict get $analysis stages]]] {
        dict set islands $output [layout::stage_islands [dict get $analysis stages $output] $output [dict get $netlist ports]]
    }
    return $islands
}

tcltest::test stage-orders-whole {up to seven stages the beam drops no order, so csl_dffr_1's first twelve are those of every permutation} -body {
    geometry
    set islands [stage_islands_of [cell_netlist csl_dffr_1]]
    lassign [layout::stage_orders $islands 12] found count
    set loads [layout::stage_loads $islands]
    set cache {}
    set scored {}
    foreach order [layout::permutations [dict keys $islands]] {
        set shapes [layout::order_shapes $order $islands $loads cache]
        lappend scored [list {*}[layout::order_score $shapes] [lmap shape $shapes {lindex $shape 0}]]
    }
    set scored [lsort -integer -index 0 [lsort -integer -index 1 $scored]]
    list $count [expr {[lmap entry $found {lindex $entry 0}] eq [lmap entry [lrange $scored 0 11] {lindex $entry 2}]}]
} -result {13699 1}

tcltest::test stage-orders-ten {ten stages plan with the beam, which scores at most its width times the stages left at each length} -body {
    set plan [layout::plan [cdl::read [case_path ten_stages] ten_stages] [geometry]]
    set bound 0
    set prefixes 1
    for {set left 10} {$left > 0} {incr left -1} {
        incr bound [expr {min($prefixes, $layout::order_beam) * $left}]
        set prefixes [expr {min($prefixes, $layout::order_beam) * $left}]
    }
    list [expr {[dict get $plan width] > 0}] [dict get $plan orders_scored] $bound [dict get $plan orders_tried]
} -result {1 111700 111700 3}

tcltest::test stage-orders-pairs {a failed net names the neighbours of each stage with a pad on it} -body {
    set order {{A right} {B left} {C right} {D right}}
    set shapes {{{A right} {{n1 0} {n2 5}} 10} {{B left} {{n2 0}} 10} {{C right} {{n3 0}} 10} {{D right} {{n1 0}} 10}}
    list [layout::failed_pairs $order $shapes n1] [layout::failed_pairs $order $shapes n3] \
        [layout::failed_pairs $order $shapes absent]
} -result {{{A B} {C D}} {{B C} {C D}} {}}

tcltest::test stage-orders-rerank {orders with fewer avoided neighbour pairs go first, in either order, and ties keep theirs} -body {
    set first [list {{A right} {B right} {C right}} {}]
    set second [list {{B right} {C right} {A right}} {}]
    set third [list {{C right} {A right} {B right}} {}]
    set names {}
    foreach orders [list [list $first $second $third] [list $second $first $third]] {
        lappend names [lmap entry [layout::rerank_orders $orders {{A B}}] {lindex $entry 0 0 0}]
    }
    lappend names [lmap entry [layout::rerank_orders [list $first $second $third] {}] {lindex $entry 0 0 0}]
} -result {{B A C} {B A C} {A B C}}

# Widest cell, from the latch-up distance and the tap's width
tcltest::test widest-cell {a cell fits between tap columns 2 LU + a tap apart: 83 sites on the kit's table} -body {
    set geometry [geometry]
    list [expr {[dict get $geometry max_cell_width] / [dict get $geometry site_width]}] [dict get $geometry tap_sites]
} -result {83 4}

tcltest::test widest-cell-both-orders {the lesser of LU.a and LU.b sets the width, whichever it is} -body {
    set found {}
    foreach {a b} {19 20 20 19} {
        set rules [real_rules]
        dict set rules LU.a $a
        dict set rules LU.b $b
        lappend found [expr {[dict get [template::derive $rules] max_cell_width] / 480}]
    }
    set found
} -result {79 79}

tcltest::test widest-cell-missing {a rule table without LU.b is an error} -body {
    template::derive [dict remove [real_rules] LU.b]
} -returnCodes error -result {rule LU.b is missing from the rule table}

tcltest::test widest-cell-tap {csl_tap plans at tap_sites, the width the widest cell leaves room for} -body {
    expr {[dict get [planned csl_tap] width] / 480}
} -result 4

tcltest::test widest-cell-flops {every drawn flip-flop fits between tap columns} -body {
    lmap cell {csl_dffr_1 csl_dffs_1 csl_edff_1} {
        expr {[dict get [planned $cell] width] <= [dict get $layout::g max_cell_width]}
    }
} -result {1 1 1}

tcltest::test widest-cell-fallback {a cell that no order fits routes wider, after the orders that fit are tried} -body {
    set geometry [geometry]
    dict set geometry max_cell_width [expr {70 * 480}]
    set plan [layout::plan [cell_netlist csl_dffs_1] $geometry]
    list [expr {[dict get $plan width] / 480}] [dict get $plan orders_tried]
} -result {74 1}

foreach {name cell message} {
    undriven_gate csl_inv_1 {device MN_IN: gate net AN is driven by no stage and is no port}
    source_gate csl_inv_1 {device MP_SRC: the MP_SRC of node Y has its gate on GND, not VBP}
} {
    tcltest::test refuse-$name "the planner refuses [string map {_ { }} $name], naming the device and net" -body {
        geometry
        catch {layout::plan [cdl::read [case_path $name] $cell] $layout::g} message
        set message
    } -result $message
}

tcltest::test refuse-duplicate-name {the reader refuses a device name used twice, naming it and both lines} -body {
    catch {cdl::read [case_path duplicate_name] csl_nand2_1} message
    string map [list [case_path duplicate_name] CASE] $message
} -result {CASE:8: device name MN_IN_A0 is used twice, first at line 6}

tcltest::test refuse-pininfo {the reader refuses a .PININFO that names other pins than the .SUBCKT line} -body {
    catch {cdl::read [case_path pininfo_mismatch] csl_inv_1} message
    string map [list [case_path pininfo_mismatch] CASE] $message
} -result {CASE:3: .PININFO and .SUBCKT name different pins: .PININFO lacks {A} and adds {B}}

# Magic driver
puts "synth: Magic driver, kit setup $magicrc"

# Run the driver on one cell: exit code, seconds, stderr and the output folders
proc run_skelvo {name settings} {
    set folder [file join $::output $name]
    set mag [file join $folder mag]
    set lef [file join $folder lef]
    file mkdir $mag $lef
    set command [list env SKELVO_CELL=csl_inv_1 SKELVO_OUT=$mag SKELVO_LEF=$lef]
    foreach {key value} $settings {
        lappend command $key=$value
    }
    lappend command magic -dnull -noconsole -rcfile $::magicrc $::driver
    puts "  running skelvo: $name"
    set start [clock milliseconds]
    set code 0
    if {[catch {exec {*}$command < /dev/null > [file join $folder stdout.txt] 2> [file join $folder stderr.txt]} \
            message options]} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set code [lindex $errorcode 2]
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set errors [string trim [read_file [file join $folder stderr.txt]]]
    return [dict create code $code seconds $seconds stderr $errors mag $mag lef $lef]
}

# Outcome of a run that must fail: exit, time, message and any .mag left behind
proc failed_run {name settings} {
    set run [run_skelvo $name $settings]
    set left [lsearch -all -inline -glob [files_under [dict get $run mag]] *.mag]
    list exit [dict get $run code] \
        [dict get $run stderr] left $left
}

tcltest::test magic-setup {Magic and the kit setup file are present} -body {
    list [expr {[auto_execok magic] ne ""}] [file readable $magicrc]
} -result {1 1}

tcltest::test magic-garbled {a garbled CDL line stops the run naming the line} -body {
    set path [file join $cases garbled.cdl]
    failed_run garbled [list SKELVO_CDL $path]
} -result [list exit 1 \
    "skelvo: error: [file join $cases garbled.cdl]:5: device 'MN_IN' needs drain, gate, source, bulk and a model" \
    left {}]

tcltest::test magic-two-sources {a node with two MP_SRC devices stops the run naming the node} -body {
    failed_run two_sources [list SKELVO_CDL [file join $cases two_sources.cdl]]
} -result {exit 1 {skelvo: error: node Y fits neither path: it has 2 MP_SRC devices (MP_SRC0, MP_SRC1)} left {}}

foreach {name message} {
    undriven_gate {device MN_IN: gate net AN is driven by no stage and is no port}
    source_gate {device MP_SRC: the MP_SRC of node Y has its gate on GND, not VBP}
    duplicate_name {CASE:8: device name MN_IN_A0 is used twice, first at line 6}
    pininfo_mismatch {CASE:3: .PININFO and .SUBCKT name different pins: .PININFO lacks {A} and adds {B}}
} {
    tcltest::test magic-refuse-$name "the driver stops on [string map {_ { }} $name] and writes no view" -body {
        set cell [expr {$name eq "duplicate_name" ? "csl_nand2_1" : "csl_inv_1"}]
        set run [run_skelvo refuse_$name [list SKELVO_CELL $cell SKELVO_CDL [case_path $name]]]
        list exit [dict get $run code] [string map [list [case_path $name] CASE] [dict get $run stderr]] \
            views [files_under [dict get $run mag]] [files_under [dict get $run lef]]
    } -result [list exit 1 "skelvo: error: $message" views {} {}]
}

tcltest::test magic-capacitor-no-span {a capacitor that does not fit stops the run naming it} -body {
    failed_run capacitor_too_long [list SKELVO_CELL csl_buf_cap SKELVO_CDL [case_path capacitor_too_long]]
} -result {exit 1 {skelvo: error: capacitor MP_DCAP needs 20680 nm of PMOS active, and the PMOS band has no free span} left {}}

tcltest::test magic-missing-rule {a rule table without NW.f stops the run naming the rule} -body {
    set path [file join $cases missing_rule.tcl]
    set table [template::load_rules $path]
    list [dict exists $table NW.f] {*}[failed_run missing_rule [list SKELVO_RULES $path]]
} -result {0 exit 1 {skelvo: error: rule NW.f is missing from the rule table} left {}}

tcltest::test magic-table-missing {an absent rule table stops the run naming its path} -body {
    failed_run table_missing [list SKELVO_RULES [file join $output absent.tcl]]
} -result [list exit 1 "skelvo: error: rule table [file join $output absent.tcl] is missing" left {}]

tcltest::test magic-nokit {the kit name nokit stops the run naming the kit} -body {
    set settings {}
    foreach line [split [read_file [file join $cases nokit.env]] \n] {
        if {[regexp {^(SKELVO_[A-Z]+)=(\S+)$} $line -> key value]} {
            lappend settings $key $value
        }
    }
    list $settings {*}[failed_run nokit $settings]
} -result {{SKELVO_KIT nokit} exit 1 {skelvo: error: kit 'nokit' is not supported: skelvo draws for ihp-sg13g2 only} left {}}

tcltest::test magic-inv {csl_inv_1 is drawn with its .mag and LEF} -body {
    set run [run_skelvo inv {}]
    set mag [file join [dict get $run mag] csl_inv_1.mag]
    set lef [file join [dict get $run lef] csl_inv_1.lef]
    set width [dict get [layout::plan [cell_netlist csl_inv_1] [geometry]] width]
    set size [format "SIZE %.3f BY %.3f ;" [expr {$width / 1000.0}] 5.04]
    list exit [dict get $run code] [file exists $mag] [file exists $lef] \
        [lindex [split [read_file $mag] \n] 0] \
        [string match "*MACRO csl_inv_1*" [read_file $lef]] \
        [string match "*$size*" [read_file $lef]]
} -result {exit 0 1 1 magic 1 1}

tcltest::test magic-inv-pins {the abstract's signal pins of csl_inv_1 are their Metal2 landing bars alone} -body {
    set lef [read_file [file join $output inv lef csl_inv_1.lef]]
    layout::plan [cell_netlist csl_inv_1] [geometry]
    set result {}
    foreach pin {A Y} {
        regexp "\n  PIN $pin\n(.*?)\n  END $pin\n" $lef -> body
        set layers [regexp -all -inline {LAYER \S+} $body]
        set rects [regexp -all -inline {RECT [-0-9. ]+;} $body]
        lassign [lsearch -inline -index 0 $layout::labels $pin] net layer x1 y1 x2 y2
        set bar [format "RECT %.3f %.3f %.3f %.3f ;" [expr {$x1 / 1000.0}] [expr {$y1 / 1000.0}] [expr {$x2 / 1000.0}] [expr {$y2 / 1000.0}]]
        lappend result $pin $layers [expr {$rects eq [list $bar]}]
    }
    set result
} -result {A {{LAYER Metal2}} 1 Y {{LAYER Metal2}} 1}

tcltest::test magic-repeat {a second run of csl_inv_1 gives identical bytes} -body {
    set first [file join $output inv]
    set run [run_skelvo inv_again {}]
    list exit [dict get $run code] \
        [expr {[read_file [file join $first mag csl_inv_1.mag]] eq [read_file [file join [dict get $run mag] csl_inv_1.mag]]}] \
        [expr {[read_file [file join $first lef csl_inv_1.lef]] eq [read_file [file join [dict get $run lef] csl_inv_1.lef]]}]
} -result {exit 0 1 1}

tcltest::test magic-fill {csl_fill is drawn one site wide as a spacer, and csl_inv_1 as a core cell} -body {
    set run [run_skelvo fill {SKELVO_CELL csl_fill}]
    set lef [read_file [file join [dict get $run lef] csl_fill.lef]]
    set inverter [read_file [file join $output inv lef csl_inv_1.lef]]
    list exit [dict get $run code] [file exists [file join [dict get $run mag] csl_fill.mag]] \
        [string match "*SIZE 0.480 BY 5.040 ;*" $lef] [regexp {\n  CLASS CORE SPACER ;\n} $lef] \
        [regexp {\n  CLASS CORE ;\n} $inverter]
} -result {exit 0 1 1 1 1}

# Spacing checker of the planner
puts "synth: spacing checker"

proc spacing_case {layer first second} {
    geometry
    layout::reset
    layout::add $layer {*}$first A
    layout::fits $layer $second B
}

tcltest::test fits-m1-at-space {Metal1 exactly M1.b apart fits} -body {
    spacing_case m1 {0 0 160 1000} {340 0 500 1000}
} -result 1

tcltest::test fits-m1-past-space {Metal1 one grid step under M1.b apart is refused} -body {
    spacing_case m1 {0 0 160 1000} {335 0 495 1000}
} -result 0

tcltest::test fits-m1-wide-past {next to a line wider than M1.e_w the wide space M1.e applies} -body {
    list [spacing_case m1 {0 0 310 1000} {490 0 650 1000}] \
        [spacing_case m1 {0 0 310 1000} {530 0 690 1000}]
} -result {0 1}

tcltest::test fits-m1-wide-both-orders {the wide rule applies whichever rectangle is the wide one} -body {
    list [spacing_case m1 {490 0 650 1000} {0 0 310 1000}] \
        [spacing_case m1 {530 0 690 1000} {0 0 310 1000}]
} -result {0 1}

tcltest::test fits-m2-past-space {Metal2 one grid step under M2.b apart is refused, at M2.b it fits} -body {
    list [spacing_case m2 {0 0 200 1000} {405 0 605 1000}] \
        [spacing_case m2 {0 0 200 1000} {410 0 610 1000}]
} -result {0 1}

tcltest::test fits-diagonal {corners are spaced by Euclidean distance} -body {
    list [spacing_case m1 {0 0 160 160} {285 285 445 445}] \
        [spacing_case m1 {0 0 160 160} {290 290 450 450}]
} -result {0 1}

tcltest::test fits-other-net-touching {touching shapes of two nets are refused, of one net they merge} -body {
    geometry
    layout::reset
    layout::add m1 0 0 160 1000 A
    list [layout::fits m1 {160 0 320 1000} B] [layout::fits m1 {160 0 320 1000} A]
} -result {0 1}

tcltest::test fits-reserved {a reserved landing blocks Metal2 as a drawn shape does} -body {
    geometry
    layout::reset
    layout::fits m2 {0 0 200 200} B [list {m2 300 0 500 200 A}]
} -result 0

tcltest::test fits-unknown-layer {a layer with no spacing rule is an error, not a pass} -body {
    geometry
    layout::reset
    layout::add nwell 0 0 100 100 VDD
    layout::fits nwell {300 0 400 100} VDD
} -returnCodes error -match glob -result {internal: no spacing rule for nwell}

# Gaps between shapes of one net, which M1.b and M2.b count as spaces or notches
puts "synth: gaps within a net"

proc gap_case {layer rects} {
    geometry
    layout::reset
    foreach rect $rects {
        layout::add $layer {*}$rect A
    }
    layout::net_gaps $layer
}

tcltest::test gaps-just-under {two Metal2 shapes of one net one grid step under M2.b apart leave a gap; at M2.b they do not} -body {
    list [gap_case m2 {{0 0 200 1000} {405 0 605 1000}}] \
        [gap_case m2 {{0 0 200 1000} {410 0 610 1000}}]
} -result {{{A {200 0 405 1000} 0}} {}}

tcltest::test gaps-both-orders {the gap is the same whichever shape was drawn first} -body {
    list [gap_case m2 {{405 0 605 1000} {0 0 200 1000}}] \
        [gap_case m1 {{0 505 160 1000} {0 0 160 330}}]
} -result {{{A {200 0 405 1000} 0}} {{A {0 330 160 505} 0}}}

tcltest::test gaps-closed {a third shape of the net over the whole gap closes it; over part of it the notches stay} -body {
    list [gap_case m2 {{0 0 200 1000} {405 0 605 1000} {100 0 500 1000}}] \
        [llength [gap_case m2 {{0 0 200 1000} {405 0 605 1000} {100 400 500 600}}]]
} -result {{} 1}

tcltest::test gaps-corner {shapes that meet only across a corner closer than M2.b leave a corner gap} -body {
    list [gap_case m2 {{0 0 200 200} {340 340 540 540}}] \
        [gap_case m2 {{0 0 200 200} {350 350 550 550}}]
} -result {{{A {200 200 340 340} 1}} {}}

tcltest::test gaps-other-nets {shapes of two nets are the spacing checker's, not gaps} -body {
    geometry
    layout::reset
    layout::add m2 0 0 200 1000 A
    layout::add m2 405 0 605 1000 B
    layout::net_gaps m2
} -result {}

tcltest::test gaps-close {a gap is filled with the rectangle between its shapes, after which none is left} -body {
    gap_case m2 {{0 0 200 1000} {405 0 605 1000}}
    list [layout::close_gaps m2 {}] [lindex $layout::shapes end] [layout::net_gaps m2]
} -result {{} {m2 200 0 405 1000 A} {}}

tcltest::test gaps-close-blocked {a fill that would come too near another net, or a corner gap, is refused naming the net} -body {
    gap_case m2 {{0 0 200 1000} {405 0 605 1000}}
    layout::add m2 200 1100 405 1300 B
    set blocked [layout::close_gaps m2 {}]
    gap_case m2 {{0 0 200 200} {340 340 540 540}}
    list $blocked [layout::close_gaps m2 {}]
} -result {A A}

tcltest::test gaps-unknown-layer {a layer with no spacing rule is an error, not an empty list} -body {
    gap_case nwell {{0 0 100 100} {150 0 250 100}}
} -returnCodes error -match glob -result {internal: no spacing rule for nwell}

common::finish synth {file delete -force $::output}

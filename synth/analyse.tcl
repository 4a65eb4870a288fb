# Device analysis

# Split devices into fingers, honouring ng and m
proc layout::fingers {device} {
    set count [expr {[dict get $device ng] * [dict get $device m]}]
    set width [expr {[dict get $device w] / [dict get $device ng]}]
    if {[dict get $device w] % [dict get $device ng]} {
        error "device [dict get $device name]: w is not a whole multiple of ng"
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [dict create name "[dict get $device name].$index" \
            gate [dict get $device gate] drain [dict get $device drain] \
            source [dict get $device source] w $width l [dict get $device l] \
            type [dict get $device type]]
    }
    return $result
}

# Group devices into stages, or take the device-list path. Every stage is
# sized against the unit stage unless told not to.
proc layout::analyse {netlist {sized 1}} {
    variable g
    variable rails
    set ports [dict get $netlist ports]
    foreach rail $rails {
        if {$rail ni $ports} {
            error "cell [dict get $netlist cell] has no $rail port"
        }
    }
    set devices [dict get $netlist devices]

    # Take a cell without devices as the frame alone
    if {![llength $devices]} {
        set others [lmap port $ports {expr {$port in $rails ? [continue] : $port}}]
        if {[llength $others]} {
            error "cell [dict get $netlist cell] has no devices, so its ports [join $others {, }] would stay unconnected"
        }
        return [dict create kind list devices {}]
    }

    # Bodies
    foreach device $devices {
        set body [dict get $device bulk]
        set expected [expr {[dict get $device type] eq "nmos" ? "SUB" : "VDD"}]
        if {$body ne $expected} {
            error "device [dict get $device name]: body is $body, not $expected"
        }
    }

    # A PMOS from VDD into a node with a diode is that node's MP_SRC, and
    # must mirror VBP
    foreach device $devices {
        if {[dict get $device type] ne "pmos" || [dict get $device source] ne "VDD"} continue
        set node [dict get $device drain]
        if {$node in $rails || [dict get $device gate] eq "VBP"} continue
        foreach other $devices {
            if {[dict get $other type] eq "nmos" && [dict get $other gate] eq $node
                && [dict get $other drain] eq $node && [dict get $other source] eq "GND"} {
                error "device [dict get $device name]: the MP_SRC of node $node has its gate on\
                    [dict get $device gate], not VBP"
            }
        }
    }

    # Current sources by output node
    set sources {}
    foreach device $devices {
        if {[dict get $device type] ne "pmos"} continue
        if {[dict get $device gate] ne "VBP" || [dict get $device source] ne "VDD"} continue
        set node [dict get $device drain]
        if {$node in {VDD VBP GND SUB}} continue
        dict lappend sources $node $device
    }

    # Device-list path when no node has a source
    if {![dict size $sources]} {
        return [dict create kind list devices $devices]
    }

    # Set aside the VBP capacitors (drain and source on VDD, gate on VBP)
    set capacitors {}
    set used {}
    foreach device $devices {
        if {[dict get $device type] ne "pmos" || [dict get $device gate] ne "VBP"} continue
        if {[dict get $device drain] ne "VDD" || [dict get $device source] ne "VDD"} continue
        lappend capacitors $device
        lappend used [dict get $device name]
    }

    set stages {}
    dict for {node list} $sources {
        if {[llength $list] != 1} {
            set names [lmap device $list {dict get $device name}]
            error "node $node fits neither path: it has [llength $list] MP_SRC devices ([join $names {, }])"
        }
        set diodes {}
        foreach device $devices {
            if {[dict get $device type] eq "nmos" && [dict get $device gate] eq $node
                && [dict get $device drain] eq $node && [dict get $device source] eq "GND"} {
                lappend diodes $device
            }
        }
        if {[llength $diodes] != 1} {
            error "node $node fits neither path: it has [llength $diodes] MN_DIODE devices"
        }
        dict set stages $node [dict create source [lindex $list 0] diode [lindex $diodes 0] pulldown {}]
        lappend used [dict get [lindex $list 0] name] [dict get [lindex $diodes 0] name]
    }

    # Pull-down networks through internal nodes
    set stage_nodes [dict keys $stages]
    foreach device $devices {
        set name [dict get $device name]
        if {$name in $used} continue
        if {[dict get $device type] ne "nmos"} {
            error "device $name fits neither path: a PMOS that is neither a stage's MP_SRC nor a VBP capacitor"
        }
        set owner ""
        foreach node [list [dict get $device drain] [dict get $device source]] {
            set stage [trace_stage $node $devices $stage_nodes $ports $used]
            if {$stage ne ""} {
                if {$owner ne "" && $owner ne $stage} {
                    error "device $name joins stages $owner and $stage"
                }
                set owner $stage
            }
        }
        if {$owner eq ""} {
            error "device $name fits neither path: it reaches no stage output"
        }
        dict with stages $owner {lappend pulldown $device}
    }

    # Every gate is driven by a stage or a port
    dict for {node stage} $stages {
        foreach device [dict get $stage pulldown] {
            set gate [dict get $device gate]
            if {![dict exists $stages $gate] && $gate ni $ports} {
                error "device [dict get $device name]: gate net $gate is driven by no stage and is no port"
            }
        }
    }

    # Unit currents of each stage
    if {$sized} {
        if {![dict exists $g unit]} {
            error "cell [dict get $netlist cell]: no unit stage is given, so its stages cannot be sized"
        }
        dict for {node stage} $stages {
            dict set stages $node k [stage_units $stage $node $ports [dict get $g unit]]
        }
    }
    return [dict create kind stages stages $stages capacitors $capacitors]
}

# Sizes of a stage: MP_SRC and diode totals, and each pull-down branch as
# its legs' summed width and depth
proc layout::stage_size {stage output ports} {
    set source [dict get $stage source]
    set diode [dict get $stage diode]
    set size [dict create \
        source_w [expr {[dict get $source w] * [dict get $source m]}] source_l [dict get $source l] \
        diode_w [expr {[dict get $diode w] * [dict get $diode m]}] diode_l [dict get $diode l] \
        branches {}]
    if {![llength [dict get $stage pulldown]]} {
        return $size
    }
    set branches {}
    foreach leg [legs $stage $output $ports] {
        set key [lsort [dict get $leg gates]]
        if {![dict exists $branches $key]} {
            dict set branches $key [dict create w 0 depth [llength $key] l [dict get $leg l]]
        }
        dict set branches $key w [expr {[dict get $branches $key w] + [dict get $leg w]}]
    }
    dict set size branches $branches
    return $size
}

# Sizes of the unit stage, from a cell of one stage with one input
proc layout::unit_stage {netlist} {
    set analysis [analyse $netlist 0]
    if {[dict get $analysis kind] ne "stages" || [dict size [dict get $analysis stages]] != 1} {
        error "unit stage [dict get $netlist cell]: not a cell of one stage"
    }
    lassign [dict get $analysis stages] output stage
    set size [stage_size $stage $output [dict get $netlist ports]]
    if {[dict size [dict get $size branches]] != 1
        || [dict get [lindex [dict get $size branches] 1] depth] != 1} {
        error "unit stage [dict get $netlist cell]: its pull-down is not one input"
    }
    set branch [lindex [dict get $size branches] 1]
    return [dict create source_w [dict get $size source_w] source_l [dict get $size source_l] \
        diode_w [dict get $size diode_w] diode_l [dict get $size diode_l] \
        input_w [dict get $branch w] input_l [dict get $branch l]]
}

# Count the unit currents of a stage, k, from its MP_SRC, and check that
# its diode and every pull-down branch are k times the unit's. A branch of
# depth d carries its share in legs whose widths sum to d * k units.
proc layout::stage_units {stage output ports unit} {
    set size [stage_size $stage $output $ports]
    set source [dict get [dict get $stage source] name]
    set diode [dict get [dict get $stage diode] name]
    set unit_w [dict get $unit source_w]
    if {[dict get $size source_l] != [dict get $unit source_l]} {
        error "stage $output: $source is [dict get $size source_l] nm long, and the unit source [dict get $unit source_l] nm"
    }
    if {[dict get $size source_w] % $unit_w || [dict get $size source_w] == 0} {
        error "stage $output: $source is [dict get $size source_w] nm wide, not a whole number of $unit_w nm unit sources"
    }
    set k [expr {[dict get $size source_w] / $unit_w}]
    set want [expr {$k * [dict get $unit diode_w]}]
    if {[dict get $size diode_w] != $want || [dict get $size diode_l] != [dict get $unit diode_l]} {
        error "stage $output: $source carries $k unit currents, so $diode must be $want nm wide and [dict get $unit diode_l] nm long, not [dict get $size diode_w] by [dict get $size diode_l] nm"
    }
    dict for {gates branch} [dict get $size branches] {
        set want [expr {[dict get $branch depth] * $k * [dict get $unit input_w]}]
        if {[dict get $branch w] != $want || [dict get $branch l] != [dict get $unit input_l]} {
            error "stage $output: $source carries $k unit currents, so the legs of [join $gates { & }] must sum to $want nm at [dict get $unit input_l] nm long, not [dict get $branch w] nm at [dict get $branch l] nm"
        }
    }
    return $k
}

# Follow a node through series devices to a stage output
proc layout::trace_stage {node devices stage_nodes ports used {seen {}}} {
    if {$node in $stage_nodes} {return $node}
    if {$node in $ports || $node in $seen} {return ""}
    lappend seen $node
    foreach device $devices {
        if {[dict get $device name] in $used} continue
        if {[dict get $device type] ne "nmos"} continue
        set drain [dict get $device drain]
        set source [dict get $device source]
        if {$drain eq $node} {
            set found [trace_stage $source $devices $stage_nodes $ports $used $seen]
        } elseif {$source eq $node} {
            set found [trace_stage $drain $devices $stage_nodes $ports $used $seen]
        } else {
            continue
        }
        if {$found ne ""} {return $found}
    }
    return ""
}

# Euler trails

# Every Euler trail over a list of fingers, as node/finger sequences
proc layout::trails {fingers {limit 64}} {
    set degree {}
    foreach finger $fingers {
        dict incr degree [dict get $finger drain]
        dict incr degree [dict get $finger source]
    }
    set odd [lmap node [dict keys $degree] {
        expr {[dict get $degree $node] % 2 ? $node : [continue]}
    }]
    if {[llength $odd] > 2} {
        return {}
    }
    set starts [expr {[llength $odd] ? $odd : [lsort [dict keys $degree]]}]
    set result {}
    foreach start $starts {
        walk $start $fingers [list $start] result $limit
    }
    return $result
}

proc layout::walk {node remaining path resultVar limit} {
    upvar 1 $resultVar result
    if {[llength $result] >= $limit} return
    if {![llength $remaining]} {
        lappend result $path
        return
    }
    for {set index 0} {$index < [llength $remaining]} {incr index} {
        set finger [lindex $remaining $index]
        set drain [dict get $finger drain]
        set source [dict get $finger source]
        if {$drain eq $node} {
            set next $source
        } elseif {$source eq $node} {
            set next $drain
        } else {
            continue
        }
        walk $next [lreplace $remaining $index $index] \
            [concat $path [list $finger $next]] result $limit
    }
}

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

# Group devices into stages, or take the device-list path
proc layout::analyse {netlist} {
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
    return [dict create kind stages stages $stages capacitors $capacitors]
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

# CDL reader

namespace eval cdl {
    variable models {sg13_lv_nmos nmos sg13_lv_pmos pmos}
}

# Convert a SPICE number with an optional scale suffix to nanometres
proc cdl::to_nm {text where} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} $text -> value suffix]} {
        error "$where: cannot read the number '$text'"
    }
    set metres [expr {$value * ($suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]])}]
    return [expr {round($metres * 1e9)}]
}

# Join continuation lines and drop comments
proc cdl::logical_lines {path} {
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    set lines {}
    set number 0
    foreach raw [split $text "\n"] {
        incr number
        set line [string trim $raw]

        # Keep .PININFO, which CDL writes as a comment
        if {[regexp -nocase {^\*\.pininfo(\s|$)} $line]} {
            lappend lines [list $number [string range $line 1 end]]
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path:$number: continuation line with nothing before it"
            }
            set last [lindex $lines end]
            lset lines end [list [lindex $last 0] "[lindex $last 1] [string range $line 1 end]"]
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# Read one subcircuit: ports and devices
proc cdl::read {path cell} {
    variable models
    if {![file readable $path]} {
        error "CDL file $path is missing"
    }
    set inside 0
    set found 0
    set ports {}
    set devices {}
    set names {}
    set pininfo {}
    set pininfo_where ""
    foreach entry [logical_lines $path] {
        lassign $entry number line
        set where "$path:$number"
        if {[catch {set words [regexp -all -inline {\S+} $line]}] || ![llength $words]} {
            error "$where: cannot split '$line'"
        }
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$inside} {
                error "$where: .SUBCKT inside another subcircuit"
            }
            if {[llength $words] < 2} {
                error "$where: .SUBCKT without a name"
            }
            set inside 1
            if {[lindex $words 1] eq $cell} {
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$head eq ".ends"} {
            if {!$inside} {
                error "$where: .ENDS without .SUBCKT"
            }
            set inside 0
            if {$found} {
                break
            }
            continue
        }
        if {$head eq ".pininfo"} {
            if {$inside && $found} {
                foreach word [lrange $words 1 end] {
                    if {![regexp {^([^:]+):[IOBiob]$} $word -> pin]} {
                        error "$where: cannot read the .PININFO entry '$word'"
                    }
                    lappend pininfo $pin
                }
                set pininfo_where $where
            }
            continue
        }
        if {!$inside} {
            error "$where: '$line' is outside any subcircuit"
        }
        if {!$found} {
            continue
        }
        if {[string index $head 0] ne "m"} {
            error "$where: '$line' is not a MOS device"
        }
        if {[llength $words] < 6} {
            error "$where: device '[lindex $words 0]' needs drain, gate, source, bulk and a model"
        }
        lassign $words name drain gate source bulk model
        if {[dict exists $names [string tolower $name]]} {
            error "$where: device name $name is used twice, first at line [dict get $names [string tolower $name]]"
        }
        dict set names [string tolower $name] $number
        if {![dict exists $models $model]} {
            error "$where: device $name uses the unknown model '$model'"
        }
        set device [dict create name $name drain $drain gate $gate source $source \
            bulk $bulk model $model type [dict get $models $model] ng 1 m 1]
        foreach parameter [lrange $words 6 end] {
            if {![regexp {^([A-Za-z]+)=(\S+)$} $parameter -> key value]} {
                error "$where: cannot read the parameter '$parameter' of $name"
            }
            set key [string tolower $key]
            switch -- $key {
                w - l {
                    set length [to_nm $value "$where ($name $key)"]
                    if {$length <= 0} {
                        error "$where: $key of $name must be positive, not '$value'"
                    }
                    dict set device $key $length
                }
                ng - m {
                    if {![string is integer -strict $value] || $value < 1} {
                        error "$where: $key of $name must be a positive whole number, not '$value'"
                    }
                    dict set device $key $value
                }
                default {
                    error "$where: $name has the unknown parameter '$key'"
                }
            }
        }
        foreach key {w l} {
            if {![dict exists $device $key]} {
                error "$where: device $name has no $key"
            }
        }
        lappend devices $device
    }
    if {$inside && !$found} {
        error "$path: last subcircuit has no .ENDS"
    }
    if {!$found} {
        error "$path: subcircuit $cell not found"
    }
    if {$inside} {
        error "$path: subcircuit $cell has no .ENDS"
    }
    if {$pininfo_where ne ""} {
        set missing [lmap pin $ports {expr {$pin in $pininfo ? [continue] : $pin}}]
        set extra [lmap pin $pininfo {expr {$pin in $ports ? [continue] : $pin}}]
        if {[llength $missing] || [llength $extra] || [llength $pininfo] != [llength $ports]} {
            error "$pininfo_where: .PININFO and .SUBCKT name different pins: .PININFO lacks\
                \{[join $missing { }]\} and adds \{[join $extra { }]\}"
        }
    }
    return [dict create cell $cell ports $ports devices $devices]
}

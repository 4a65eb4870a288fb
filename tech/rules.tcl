# Design rule table

package require Tcl 8.6
package require json

namespace eval rules {
    variable needed {
        Act.a Act.b Act.c
        Gat.a Gat.b Gat.c Gat.d Gat.e
        Cnt.a Cnt.b Cnt.c Cnt.d Cnt.e Cnt.f Cnt.g1 Cnt.g2
        M1.a M1.b M1.c1 M1.d M1.e M1.e_w
        M2.a M2.b M2.c1 M2.d M2.e M2.e_w
        V1.a V1.b V1.c V1.c1 V2.a V2.c1
        NW.a NW.c NW.d NW.e NW.f
        pSD.a pSD.b pSD.c pSD.c1 pSD.d pSD.d1 pSD.i pSD.j
        LU.a LU.b LU.d
    }

    variable kits {
        ihp-sg13g2 {
            magic libs.tech/magic/ihp-sg13g2.tech
            json libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
        }
    }

    # A Magic internal unit is 10 nm in this kit (cifoutput scalefactor 10
    # nanometers), so a drc value is 10/scalefactor nm.
    variable internal_nm 10

    # The kit's deck labels the poly enclosure of a poly contact Cnd.d. Read it
    # as Cnt.d so that both sources meet under one name.
    variable aliases {Cnd.d Cnt.d}

    # The KLayout table gives Metal2 to Metal5 and Via2 to Via4 once under a
    # generic name. Magic writes them as M2 and V2 for the lowest such layer.
    variable generic {Mn M2 Vn V2}

    # rule keyword, position of its value, unit of the value
    variable value_rules {
        width       {2 length}
        spacing     {3 length}
        surround    {3 length}
        overhang    {3 length}
        extend      {3 length}
        edge4way    {3 length}
        maxwidth    {2 length}
        widespacing {-  length}
        area        {2 area}
        cifwidth    {2 length}
        cifspacing  {3 length}
        cifmaxwidth {2 length}
        cifarea     {2 area}
    }

    variable no_value_rules {
        angles        "angle rule (value in degrees)"
        rect_only     "shape rule without a value (rect_only)"
        exact_overlap "shape rule without a value (exact_overlap)"
        no_overlap    "shape rule without a value (no_overlap)"
    }

    variable settings {style scalefactor cifstyle variants}
}

proc rules::fail {message} {
    return -code error -errorcode {RULES} $message
}

proc rules::read_text {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc rules::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
}

proc rules::log {message} {
    puts "rules: $message"
}

proc rules::format_value {value} {
    set text [string trimright [string trimright [format %.4f $value] 0] .]
    if {$text in {"" "-0"}} {
        set text 0
    }
    return $text
}

proc rules::count {varName label} {
    upvar 1 $varName counts
    dict incr counts $label
}

# Join continuation lines, keeping the number of the first physical line
proc rules::logical_lines {path} {
    set lines {}
    set number 0
    set start 0
    set pending ""
    set text [read_text $path]
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {$pending eq ""} {
            set start $number
        } else {
            set line [string trimleft $line]
        }
        if {[string index $line end] eq "\\"} {
            append pending [string trimright [string range $line 0 end-1]] " "
            continue
        }
        lappend lines $start "$pending$line"
        set pending ""
    }
    if {$pending ne ""} {
        fail "$path:$start: continuation runs past the end of the file: [string trim $pending]"
    }
    return $lines
}

proc rules::first_keyword {path} {
    foreach {number text} [logical_lines $path] {
        set text [string trim $text]
        if {$text ne "" && [string index $text 0] ne "#"} {
            return [lindex [regexp -inline {\S+} $text] 0]
        }
    }
    return ""
}

# Follow the include lines of the tech file to the one holding the drc section
proc rules::find_drc_file {tech} {
    if {![file isfile $tech]} {
        fail "Magic tech file not found: $tech"
    }
    set folder [file dirname $tech]
    foreach {number text} [logical_lines $tech] {
        if {![regexp {^\s*include\s+(\S+)\s*$} $text -> name]} {
            continue
        }
        set found ""
        foreach candidate [list [file join $folder $name] [file join $folder $name.tech]] {
            if {[file isfile $candidate]} {
                set found $candidate
                break
            }
        }
        if {$found eq ""} {
            fail "$tech:$number: included file not found: $name"
        }
        if {[first_keyword $found] eq "drc"} {
            return $found
        }
    }
    fail "$tech: no include line brings in a drc section"
}

proc rules::alias {name} {
    variable aliases
    if {[dict exists $aliases $name]} {
        return [dict get $aliases $name]
    }
    return $name
}

# Sort a rule label into a plain name, a compound key or no rule at all
proc rules::classify_name {text} {
    set text [string trim $text]
    set name {[A-Za-z][A-Za-z0-9]*(?:\.[A-Za-z0-9]+)?}
    if {$text eq ""} {
        return [list none "empty rule label"]
    }
    if {[regexp "^$name\$" $text]} {
        return [list plain [alias $text]]
    }
    if {![regexp {[-+*,/]} $text]} {
        return [list none "rule label with a qualifier"]
    }

    # Rebuild the key term by term, without blanks
    set key ""
    set bare ""
    foreach {-> term operator} [regexp -all -inline {\s*([^-+*,/]+?)\s*([-+*,/]|$)} $text] {
        if {![regexp "^(?:$name|\\d+)\$" $term]} {
            return [list none "rule label with a qualifier"]
        }
        append key [alias $term] $operator
        append bare $term $operator
    }
    if {$bare ne [regsub -all {\s} $text ""] || [regexp {[-+*,/]$} $bare]} {
        return [list none "rule label with a qualifier"]
    }
    return [list compound $key]
}

proc rules::parse_magic_drc {path} {
    variable value_rules
    variable no_value_rules
    variable settings
    variable internal_nm

    if {![file isfile $path]} {
        fail "Magic drc file not found: $path"
    }
    set counts {}
    set found {}
    set compound {}
    set scalefactor ""
    set state before
    set open_quotes 0

    foreach {number text} [logical_lines $path] {
        set text [string trim $text]
        set where "$path:$number"
        if {$text eq ""} {
            count counts "blank line"
            continue
        }
        if {[string index $text 0] eq "#"} {
            count counts "comment"
            continue
        }
        set keyword [lindex [regexp -inline {\S+} $text] 0]

        # Allow only comments outside the section
        if {$state eq "before"} {
            if {$text ne "drc"} {
                fail "$where: unparsed line before the drc section: $text"
            }
            count counts "section keyword (drc, end)"
            set state inside
            continue
        }
        if {$state eq "after"} {
            fail "$where: unparsed line after the end of the drc section: $text"
        }
        if {$keyword eq "end"} {
            if {$text ne "end"} {
                fail "$where: unparsed line: $text"
            }
            count counts "section keyword (drc, end)"
            set state after
            continue
        }

        # Check the section settings
        if {$keyword in $settings} {
            if {$keyword eq "scalefactor"} {
                if {![regexp {^scalefactor\s+([1-9][0-9]*)$} $text -> factor]} {
                    fail "$where: unparsed scalefactor line: $text"
                }
                if {$scalefactor ne "" && $scalefactor != $factor} {
                    fail "$where: second scalefactor $factor differs from $scalefactor"
                }
                set scalefactor $factor
            }
            count counts "setting (style, scalefactor, cifstyle, variants)"
            continue
        }
        if {[dict exists $no_value_rules $keyword]} {
            count counts [dict get $no_value_rules $keyword]
            continue
        }
        if {![dict exists $value_rules $keyword]} {
            fail "$where: unparsed line: $text"
        }

        # Split the fields from the message
        set quote [string first \" $text]
        if {$quote < 0} {
            fail "$where: rule without a message: $text"
        }
        set fields [regexp -all -inline {\S+} [string range $text 0 $quote-1]]
        set message [string range $text $quote+1 end]
        set close [string first \" $message]
        if {$close < 0} {
            # Read an unclosed message to the end of the line, because a few
            # messages in the kit's deck lack the closing quote.
            incr open_quotes
        } else {
            if {[string trim [string range $message $close+1 end]] ne ""} {
                fail "$where: text after the message: $text"
            }
            set message [string range $message 0 $close-1]
        }

        # Pick the value field
        lassign [dict get $value_rules $keyword] position unit
        if {$keyword eq "widespacing"} {
            # widespacing types wwidth [runlength] types distance adjacency
            set position [expr {[string is digit -strict [lindex $fields 3]] ? 5 : 4}]
        }
        if {$position >= [llength $fields]} {
            fail "$where: too few fields for $keyword: $text"
        }
        set raw [lindex $fields $position]
        if {![string is digit -strict $raw]} {
            fail "$where: value '$raw' of $keyword is not a whole number: $text"
        }
        if {$keyword eq "cifmaxwidth" && $raw == 0} {
            count counts "layer flag (cifmaxwidth 0)"
            continue
        }

        # Read the rule label
        if {![regexp {\(([^()]*)\)\s*$} $message -> label]} {
            count counts "message without a rule label"
            continue
        }
        lassign [classify_name $label] class name
        switch $class {
            none {
                count counts $name
                continue
            }
            compound {
                # Keep the largest value seen for a key, as for plain names
                count counts "rule with a compound label"
                set value [expr {$raw + 0}]
                if {[dict exists $compound $name $unit]} {
                    set value [expr {max($value, [dict get $compound $name $unit])}]
                }
                dict set compound $name $unit $value
            }
            plain {
                count counts "rule with a value"
                lappend found $name [list $raw $unit $keyword $number]
            }
        }
    }

    if {$state eq "before"} {
        fail "$path: no drc section"
    }
    if {$state eq "inside"} {
        fail "$path: drc section has no end line"
    }
    if {$scalefactor eq ""} {
        fail "$path: drc section has no scalefactor"
    }
    set length [expr {double($internal_nm) / $scalefactor / 1000.0}]
    set scale [dict create length $length area [expr {$length * $length}]]

    # Keep the largest value where a name comes back with other values, for
    # example Act.c on each diffusion type. A name given both as a length and
    # as an area (an emitter length checked by area) keeps the length.
    set values {}
    foreach {name entry} $found {
        lassign $entry raw unit
        dict lappend values $name $unit $raw
    }
    set rules {}
    set units {}
    foreach name [dict keys $values] {
        set byunit {}
        foreach {unit raw} [dict get $values $name] {
            dict lappend byunit $unit $raw
        }
        set unit [expr {[dict exists $byunit length] ? "length" : "area"}]
        if {$unit eq "length" && [dict exists $byunit area]} {
            set extra [llength [dict get $byunit area]]
            dict incr counts "area line of a length rule" $extra
            dict incr counts "rule with a value" -$extra
        }
        set largest [tcl::mathfunc::max {*}[dict get $byunit $unit]]
        dict set rules $name [expr {$largest * [dict get $scale $unit]}]
        dict set units $name $unit
    }
    set keys {}
    dict for {key byunit} $compound {
        set unit [expr {[dict exists $byunit length] ? "length" : "area"}]
        dict set keys $key [expr {[dict get $byunit $unit] * [dict get $scale $unit]}]
    }

    return [dict create file $path rules $rules units $units compound $keys \
        counts $counts scalefactor $scalefactor open_quotes $open_quotes]
}

proc rules::json_name {key} {
    variable generic
    set dot [string first _ $key]
    if {$dot < 0} {
        return $key
    }
    set layer [string range $key 0 $dot-1]
    if {[dict exists $generic $layer]} {
        set layer [dict get $generic $layer]
    }
    return "$layer.[string range $key $dot+1 end]"
}

proc rules::read_json {path} {
    if {![file isfile $path]} {
        fail "KLayout rule table not found: $path"
    }
    if {[catch {json::json2dict [read_text $path]} data]} {
        fail "$path: not valid JSON: $data"
    }
    if {![dict exists $data drc_rules]} {
        fail "$path: no drc_rules key"
    }
    variable generic
    set rules {}
    set later {}
    set blank 0
    dict for {key value} [dict get $data drc_rules] {
        if {$value eq "No value"} {
            incr blank
            continue
        }
        if {![string is double -strict $value]} {
            fail "$path: value of $key is not a number: $value"
        }
        if {[dict exists $generic [lindex [split $key _] 0]]} {
            lappend later [json_name $key] $value
        } else {
            dict set rules [json_name $key] [expr {double($value)}]
        }
    }

    # Let a layer's own entry win over the generic one
    foreach {name value} $later {
        if {![dict exists $rules $name]} {
            dict set rules $name [expr {double($value)}]
        }
    }
    return [dict create file $path rules $rules blank $blank]
}

# Solve compound Magic labels such as V1.a+2*M2.c for needed rules that the
# deck gives only that way, taking the other terms from the tables
proc rules::derive {needed magic klayout compound} {
    set derived {}
    dict for {key total} $compound {
        if {[regexp {[,/]} $key]} {
            continue
        }
        set terms {}
        foreach {-> sign factor name} [regexp -all -inline {([-+]?)(?:(\d+)\*)?([^-+]+)} $key] {
            set weight [expr {$factor eq "" ? 1 : $factor}]
            if {$sign eq "-"} {
                set weight [expr {-$weight}]
            }
            lappend terms $name $weight
        }
        foreach {target weight} $terms {
            if {$target ni $needed || [dict exists $magic $target]} {
                continue
            }
            set rest $total
            set known 1
            set parts {}
            foreach {name other} $terms {
                if {$name eq $target} {
                    continue
                }
                if {[dict exists $magic $name]} {
                    set value [dict get $magic $name]
                    set source Magic
                } elseif {[dict exists $klayout $name]} {
                    set value [dict get $klayout $name]
                    set source KLayout
                } else {
                    set known 0
                    break
                }
                set rest [expr {$rest - $other * $value}]
                lappend parts "$name = [format_value $value] ($source)"
            }
            if {!$known} {
                continue
            }
            set value [expr {$rest / $weight}]
            if {[dict exists $derived $target] && [dict get $derived $target value] >= $value} {
                continue
            }
            dict set derived $target [dict create value $value key $key \
                total $total parts $parts]
        }
    }
    return $derived
}

proc rules::reconcile {magic klayout needed} {
    set missing {}
    foreach name $needed {
        if {![dict exists $magic $name] && ![dict exists $klayout $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        fail "needed rule missing from both the Magic deck and the KLayout table: [join $missing {, }]"
    }

    # Take the larger value wherever the sources differ. Every needed rule is
    # a minimum, so the larger value is the safe one.
    set table {}
    set disagreements {}
    foreach name [lsort -unique [concat [dict keys $magic] [dict keys $klayout]]] {
        if {![dict exists $magic $name]} {
            dict set table $name [dict get $klayout $name]
            continue
        }
        if {![dict exists $klayout $name]} {
            dict set table $name [dict get $magic $name]
            continue
        }
        set first [dict get $magic $name]
        set second [dict get $klayout $name]
        set taken [expr {max($first, $second)}]
        dict set table $name $taken
        if {[format_value $first] ne [format_value $second]} {
            lappend disagreements [list $name [format_value $first] \
                [format_value $second] [format_value $taken] [expr {$name in $needed}]]
        }
    }
    return [dict create table $table disagreements $disagreements]
}

proc rules::write_table {path table} {
    set text "# Generated by tech/rules.tcl. Do not edit by hand.\n"
    foreach name [lsort [dict keys $table]] {
        append text [list dict set rules $name [format_value [dict get $table $name]]] \n
    }
    write_text $path $text
}

proc rules::write_doc {path needed table magic klayout derived units disagreements} {
    set text "<!-- Generated by tech/rules.tcl. Do not edit this file by hand. -->\n"
    append text "# Design rules\n\n"
    append text "The layout synthesiser reads its design rules from `build/rules/sg13g2.tcl`. "
    append text "The table is built by `tech/rules.tcl` from two parts of the IHP SG13G2 PDK: "
    append text "the drc section of the Magic tech file and the KLayout DRC rule table. "
    append text "Where both give a value for a rule, the larger value is taken. "
    append text "Lengths are in \u00b5m and areas in \u00b5m\u00b2.\n\n"
    append text "You rebuild the table and this page from the PDK with:\n\n"
    append text "```\ntclsh tech/rules.tcl -kit ihp-sg13g2 -pdk_root \$PDK_ROOT "
    append text "-out build/rules/sg13g2.tcl -doc doc/rules.md\n```\n\n"
    append text "The build stops with an error when a rule below is missing from both sources "
    append text "or when a line of the drc section is of no known kind.\n\n"

    # List the needed rules
    append text "## Rules used by the synthesiser\n\n"
    append text "| Rule | Value | Unit | Magic | KLayout |\n"
    append text "|------|------:|------|------:|--------:|\n"
    foreach name $needed {
        set unit [expr {[dict exists $units $name] && [dict get $units $name] eq "area" ? "\u00b5m\u00b2" : "\u00b5m"}]
        set first -
        if {[dict exists $magic $name]} {
            set first [format_value [dict get $magic $name]]
            if {[dict exists $derived $name]} {
                append first "\\*"
            }
        }
        set second [expr {[dict exists $klayout $name] ? [format_value [dict get $klayout $name]] : "-"}]
        append text "| $name | [format_value [dict get $table $name]] | $unit | $first | $second |\n"
    }
    append text "\nA dash marks a rule that the source does not give. "
    append text "The Magic deck gives some rules only inside a sum or difference, "
    append text "such as V1.a + 2 \\* M2.c for the drawn Via1 width. "
    append text "Their Magic value (marked \\*) is solved from that expression with the other terms "
    append text "taken from the Magic deck or, failing that, from the KLayout table.\n\n"
    if {[dict size $derived] > 0} {
        append text "| Rule | Magic expression | Other terms | Solved value |\n"
        append text "|------|------------------|-------------|-------------:|\n"
        foreach name [lsort [dict keys $derived]] {
            set entry [dict get $derived $name]
            set expression [string map {+ " + " - " - " * " \\* "} [dict get $entry key]]
            append text "| $name | $expression = [format_value [dict get $entry total]] "
            append text "| [join [dict get $entry parts] {, }] | [format_value [dict get $entry value]] |\n"
        }
        append text \n
    }
    append text "The Magic deck labels the poly enclosure of a poly contact Cnd.d. "
    append text "It is read as Cnt.d.\n\n"

    # List the disagreements
    append text "## Disagreements\n\n"
    set rows {}
    foreach row $disagreements {
        if {[lindex $row 4]} {
            lappend rows $row
        }
    }
    if {[llength $rows] == 0} {
        append text "The two sources agree on every rule used by the synthesiser.\n"
    } else {
        append text "| Rule | Magic | KLayout | Taken |\n"
        append text "|------|------:|--------:|------:|\n"
        foreach row $rows {
            lassign $row name first second taken
            append text "| $name | $first | $second | $taken |\n"
        }
    }
    write_text $path $text
}

proc rules::options {arguments} {
    global env
    set options [dict create -kit ihp-sg13g2 -pdk_root "" -out build/rules/sg13g2.tcl \
        -doc doc/rules.md -magic_tech "" -json ""]
    if {[info exists env(PDK_ROOT)]} {
        dict set options -pdk_root $env(PDK_ROOT)
    }
    if {[llength $arguments] % 2 != 0} {
        fail "options come in pairs: $arguments"
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            fail "unknown option $option (known: [join [dict keys $options] {, }])"
        }
        dict set options $option $value
    }
    return $options
}

proc rules::build {arguments} {
    variable kits
    variable needed

    set options [options $arguments]
    set kit [dict get $options -kit]
    if {![dict exists $kits $kit]} {
        fail "unknown kit '$kit': rules can be built for [join [dict keys $kits] {, }] only"
    }

    # Find the source files
    set tech [dict get $options -magic_tech]
    set table_file [dict get $options -json]
    if {$tech eq "" || $table_file eq ""} {
        set root [dict get $options -pdk_root]
        if {$root eq ""} {
            fail "no PDK root: set PDK_ROOT or give -pdk_root"
        }
        set base [file join $root $kit]
        if {$tech eq ""} {
            set tech [file join $base [dict get $kits $kit magic]]
        }
        if {$table_file eq ""} {
            set table_file [file join $base [dict get $kits $kit json]]
        }
    }

    # Read the Magic deck
    log "reading Magic tech file $tech"
    set drc_file [find_drc_file $tech]
    log "reading drc section from $drc_file"
    set magic [parse_magic_drc $drc_file]
    log "drc scalefactor [dict get $magic scalefactor]"
    dict for {label number} [dict get $magic counts] {
        log [format "  %5d %s" $number $label]
    }
    if {[dict get $magic open_quotes] > 0} {
        log "  [dict get $magic open_quotes] messages run to the end of the line without a closing quote"
    }
    log "[dict size [dict get $magic rules]] plain and [dict size [dict get $magic compound]] compound rule names from Magic"

    # Read the KLayout table
    log "reading KLayout rule table $table_file"
    set klayout [read_json $table_file]
    log "[dict size [dict get $klayout rules]] rules from KLayout, skipped without a value: [dict get $klayout blank]"

    # Solve compound labels for needed rules
    set magic_rules [dict get $magic rules]
    set derived [derive $needed $magic_rules [dict get $klayout rules] [dict get $magic compound]]
    dict for {name entry} $derived {
        log "Magic $name = [format_value [dict get $entry value]] from\
            [dict get $entry key] = [format_value [dict get $entry total]],\
            [join [dict get $entry parts] {, }]"
        dict set magic_rules $name [dict get $entry value]
    }

    # Compare the two sources
    set result [reconcile $magic_rules [dict get $klayout rules] $needed]
    set disagreements [dict get $result disagreements]
    set shown 0
    foreach row $disagreements {
        lassign $row name first second taken used
        if {$used} {
            log "disagreement $name: Magic $first, KLayout $second, taken $taken"
            incr shown
        }
    }
    if {$shown == 0} {
        log "no disagreement on the [llength $needed] needed rules"
    }
    foreach row $disagreements {
        lassign $row name first second taken used
        if {!$used} {
            log "other rule differs $name: Magic $first, KLayout $second, taken $taken"
        }
    }

    # Write the table and the page
    set table [dict get $result table]
    dict for {key value} [dict get $magic compound] {
        dict set table $key $value
    }
    set out [dict get $options -out]
    write_table $out $table
    log "wrote $out with [dict size $table] rules"
    set doc [dict get $options -doc]
    write_doc $doc $needed [dict get $result table] $magic_rules [dict get $klayout rules] \
        $derived [dict get $magic units] $disagreements
    log "wrote $doc"
    return $result
}

proc rules::main {arguments} {
    if {[catch {build $arguments} message options]} {
        if {[dict get $options -errorcode] eq "RULES"} {
            puts stderr "rules: error: $message"
        } else {
            puts stderr "rules: internal error: [dict get $options -errorinfo]"
        }
        exit 1
    }
    exit 0
}

if {[info script] eq $::argv0} {
    rules::main $::argv
}

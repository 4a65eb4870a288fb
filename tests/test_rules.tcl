# Rule table tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] tech rules.tcl]
set cases [file join $here cases rules]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set output [file join $temporary test_rules.[pid]]
file mkdir $cases $output

source $script

# Write a top tech file and the drc file it includes
proc write_deck {name body} {
    set top [file join $::cases $name.tech]
    write_file $top "tech\n format 35\n testdeck\nend\n\ninclude $name-drc\n"
    write_file [file join $::cases $name-drc.tech] $body
    return $top
}

# Write a KLayout table from a dict of dotted rule names
proc write_json {name rules} {
    set entries {}
    dict for {rule value} $rules {
        lappend entries "    \"[regsub {\.} $rule _]\": $value"
    }
    set path [file join $::cases $name.json]
    write_file $path "\{\n  \"drc_rules\": \{\n[join $entries ",\n"]\n  \}\n\}\n"
    return $path
}

proc base_rules {} {
    set rules {}
    foreach name $::rules::needed {
        dict set rules $name 0.2
    }
    return [dict merge $rules {M1.d 0.09 Cnt.d 0.07 Cnt.g2 0.09}]
}

# Write continuation marks as @CONT@, because Tcl turns a backslash-newline
# into a space even inside braces
proc deck_text {spacing} {
    string map [list @SPACING@ $spacing @CONT@ \\] {# Test deck
drc

 style drc variants (fast),(full)
 scalefactor 10
 cifstyle drc

 variants (fast),(full)

#-----------------------------
# METAL1
#-----------------------------

 width *m1,rm1 200 "Metal1 width < %d (M1.a)"
 spacing allm1 allm1,*obsm1 @SPACING@ touching_ok @CONT@
	"Metal1 spacing < %d (M1.b)"
 area allm1 90000 160 "Metal1 minimum area < %a (M1.d)"
 angles allm1 45 "Only 45 and 90 degree angles permitted on metal1 (Grid Rules)"
 variants (full)
 cifmaxwidth nwell_missing 0 bend_illegal @CONT@
	"N-well overlap of deep N-well < 0.62um inside (nmosi.d)"
 variants *

 width v1/m1 200 "Via1 width < %d (V1.a + 2 * M2.c)"
 exact_overlap v1/m1
 surround pc/a *poly 70 absence_illegal "Poly overlap of poly contact < %d (Cnd.d)"
 edge4way ndiff *psd,*ptap 90 ~(psc)/a 0 0 @CONT@
	"Min. pSD overlap of Cont < %d (Cnt.g2)

end
}
}

# Run the script in its own interpreter: exit code, stdout, stderr
proc run_rules {args} {
    set errors [file join $::output stderr.txt]
    set code 0
    puts "  running rules.tcl $args"
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2> $errors} stdout options]} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            return -options $options $stdout
        }
        set code [lindex $errorcode 2]
        regsub {\n?child process exited abnormally$} $stdout "" stdout
    }
    return [list $code $stdout [string trim [read_file $errors]]]
}

proc run_case {name tech json} {
    run_rules -kit ihp-sg13g2 -magic_tech $tech -json $json \
        -out [file join $::output $name.tcl] -doc [file join $::output $name.md]
}

proc line_of {path text} {
    expr {[lsearch -exact [split [read_file $path] \n] $text] + 1}
}

proc table_of {name} {
    set rules {}
    source [file join $::output $name.tcl]
    return $rules
}

puts "rules: tests in $cases, scratch output in $output"

tcltest::test needed-list {the needed list holds every rule the synthesiser uses, LU.a and LU.b for the widest cell among them} -body {
    list [llength $rules::needed] [lsearch -all -inline $rules::needed LU.*] [lsearch -all -inline $rules::needed {[MV][12].*}]
} -result {50 {LU.a LU.b LU.d} {M1.a M1.b M1.c1 M1.d M1.e M1.e_w M2.a M2.b M2.c1 M2.d M2.e M2.e_w V1.a V1.b V1.c V1.c1 V2.a V2.c1}}

tcltest::test format-value {values print with at most four decimals} -body {
    lmap value {0.62 800.0 0.144 4 0.12344 0.12346 0.0} {rules::format_value $value}
} -result {0.62 800 0.144 4 0.1234 0.1235 0}

tcltest::test classify-labels {rule labels sort into plain, compound and none} -body {
    lmap label {M1.b "pSD.i + pSD.d1" "V1.a + 2 * M2.c" "Gat.a3 exception" "" Cnd.d} {
        rules::classify_name $label
    }
} -result {{plain M1.b} {compound pSD.i+pSD.d1} {compound V1.a+2*M2.c} {none {rule label with a qualifier}} {none {empty rule label}} {plain Cnt.d}}

# Real kit files
puts "rules: real kit files under $pdk_root"

tcltest::test kit-run {a run on the kit files writes a complete table} -body {
    lassign [run_rules -kit ihp-sg13g2 -pdk_root $pdk_root \
        -out [file join $output kit.tcl] -doc [file join $output kit.md]] code stdout stderr
    set table [table_of kit]
    set missing {}
    foreach name $rules::needed {
        if {![dict exists $table $name]} {
            lappend missing $name
        }
    }
    set lines [lrange [split [string trim [read_file [file join $output kit.tcl]]] \n] 1 end]
    list exit $code $stderr missing $missing \
        [dict get $table M1.b] [dict get $table Gat.e] [dict get $table V1.a] [dict get $table M2.c1] \
        sorted [expr {$lines eq [lsort $lines]}]
} -result {exit 0 {} missing {} 0.18 0.09 0.19 0.05 sorted 1}

tcltest::test kit-headers {both outputs say that they are generated} -body {
    list [lindex [split [read_file [file join $output kit.tcl]] \n] 0] \
        [lindex [split [read_file [file join $output kit.md]] \n] 0]
} -result {{# Generated by tech/rules.tcl. Do not edit by hand.} {<!-- Generated by tech/rules.tcl. Do not edit this file by hand. -->}}

tcltest::test kit-repeat {a second run gives identical bytes} -body {
    lassign [run_rules -kit ihp-sg13g2 -pdk_root $pdk_root \
        -out [file join $output again.tcl] -doc [file join $output again.md]] code
    list $code \
        [expr {[read_file [file join $output kit.tcl]] eq [read_file [file join $output again.tcl]]}] \
        [expr {[read_file [file join $output kit.md]] eq [read_file [file join $output again.md]]}]
} -result {0 1 1}

# Larger of two values
puts "rules: choice between unequal values"

set json [write_json equal [base_rules]]

tcltest::test magic-larger {the Magic value is taken when it is larger} -body {
    lassign [run_case magic_larger [write_deck magic_larger [deck_text 250]] $json] code stdout
    list $code [dict get [table_of magic_larger] M1.b] \
        [regexp -line {^rules: disagreement M1\.b: Magic 0\.25, KLayout 0\.2, taken 0\.25$} $stdout] \
        [string match "*| M1.b | 0.25 | 0.2 | 0.25 |*" [read_file [file join $output magic_larger.md]]]
} -result {0 0.25 1 1}

tcltest::test klayout-larger {the KLayout value is taken when it is larger} -body {
    lassign [run_case klayout_larger [write_deck klayout_larger [deck_text 150]] $json] code stdout
    list $code [dict get [table_of klayout_larger] M1.b] \
        [regexp -line {^rules: disagreement M1\.b: Magic 0\.15, KLayout 0\.2, taken 0\.2$} $stdout] \
        [string match "*| M1.b | 0.15 | 0.2 | 0.2 |*" [read_file [file join $output klayout_larger.md]]]
} -result {0 0.2 1 1}

tcltest::test equal-values {equal values raise no disagreement} -body {
    lassign [run_case equal [write_deck equal [deck_text 200]] $json] code stdout
    list $code [regexp -line {^rules: disagreement M1\.b} $stdout] \
        [string match "*agree on every rule*" [read_file [file join $output equal.md]]]
} -result {0 0 1}

tcltest::test one-unit-apart {one drc unit over the other source is a disagreement} -body {
    lassign [run_case one_unit [write_deck one_unit [deck_text 201]] $json] code stdout
    list $code [dict get [table_of one_unit] M1.b] \
        [regexp -line {^rules: disagreement M1\.b: Magic 0\.201, KLayout 0\.2, taken 0\.201$} $stdout]
} -result {0 0.201 1}

tcltest::test derived-rule {a compound Magic label is solved with a generic KLayout name} -body {
    set rules [base_rules]
    dict set rules V1.a 0.18
    dict set rules Mn.c 0.005
    set derived_json [write_json derived $rules]
    lassign [run_case derived [write_deck derived [deck_text 200]] $derived_json] code stdout
    set table [table_of derived]
    list $code [dict get $table V1.a] [dict get $table M2.c] [dict get $table V1.a+2*M2.c] \
        [regexp -line {^rules: disagreement V1\.a: Magic 0\.19, KLayout 0\.18, taken 0\.19$} $stdout]
} -result {0 0.19 0.005 0.2 1}

# Needed rules
puts "rules: needed rules"

tcltest::test needed-missing {a needed rule in neither source stops the run} -body {
    set rules [base_rules]
    dict unset rules Cnt.g2
    set short_json [write_json no_cnt_g2 $rules]
    set deck [string map {"(Cnt.g2)" "(Cnt.g3)"} [deck_text 200]]
    lassign [run_case missing [write_deck no_cnt_g2 $deck] $short_json] code stdout stderr
    return "exit $code: $stderr"
} -match glob -result {exit [1-9]*: rules: error: needed rule missing from both the Magic deck and the KLayout table: Cnt.g2}

tcltest::test needed-one-source {a needed rule in one source only is enough} -body {
    set rules [base_rules]
    dict unset rules Cnt.g2
    set short_json [write_json one_source $rules]
    lassign [run_case one_source [write_deck one_source [deck_text 200]] $short_json] code stdout stderr
    list $code $stderr [dict get [table_of one_source] Cnt.g2]
} -result {0 {} 0.09}

# Missing inputs
puts "rules: missing inputs"

tcltest::test tech-missing {a missing tech file stops the run} -body {
    set absent [file join $cases absent.tech]
    lassign [run_case tech_missing $absent $json] code stdout stderr
    return "exit $code: $stderr"
} -match glob -result "exit \[1-9\]*: rules: error: Magic tech file not found: [file join $cases absent.tech]"

tcltest::test json-missing {a missing KLayout table stops the run} -body {
    set absent [file join $cases absent.json]
    lassign [run_case json_missing [file join $cases equal.tech] $absent] code stdout stderr
    return "exit $code: $stderr"
} -match glob -result "exit \[1-9\]*: rules: error: KLayout rule table not found: [file join $cases absent.json]"

tcltest::test include-missing {a tech file without a drc include stops the run} -body {
    set top [file join $cases no_include.tech]
    write_file $top "tech\n format 35\n testdeck\nend\n"
    lassign [run_case no_include $top $json] code stdout stderr
    return "exit $code: $stderr"
} -match glob -result "exit \[1-9\]*: rules: error: [file join $cases no_include.tech]: no include line brings in a drc section"

# Lines of the drc section
puts "rules: drc section lines"

# Compare an error with the expected text at the line that holds it
proc expect_error {name line message} {
    set path [file join $::cases $name-drc.tech]
    set expected "rules: error: $path:[line_of $path $line]: $message"
    lassign [run_case $name [file join $::cases $name.tech] $::json] code stdout stderr
    list "exit $code" [expr {$stderr eq $expected}] $stderr
}

tcltest::test garbled-line {a line of no known kind names the file, line and text} -body {
    write_deck garbled [string map {" exact_overlap v1/m1" " exact_overlop v1/m1"} [deck_text 200]]
    expect_error garbled " exact_overlop v1/m1" "unparsed line: exact_overlop v1/m1"
} -match glob -result {{exit [1-9]*} 1 *}

tcltest::test garbled-continued {a bad value on a continued line names its first line} -body {
    write_deck bad_value [deck_text 2x0]
    expect_error bad_value " spacing allm1 allm1,*obsm1 2x0 touching_ok \\" \
        "value '2x0' of spacing is not a whole number: spacing allm1 allm1,*obsm1 2x0 touching_ok \"Metal1 spacing < %d (M1.b)\""
} -match glob -result {{exit [1-9]*} 1 *}

tcltest::test after-end {a rule after the end line is not part of the section} -body {
    write_deck after_end "[deck_text 200] width *m1 160 \"Metal1 width < %d (M1.a)\"\n"
    expect_error after_end { width *m1 160 "Metal1 width < %d (M1.a)"} \
        {unparsed line after the end of the drc section: width *m1 160 "Metal1 width < %d (M1.a)"}
} -match glob -result {{exit [1-9]*} 1 *}

tcltest::test open-continuation {a continuation past the last line stops the run} -body {
    write_deck open_end "[string trimright [deck_text 200]] \\\n"
    expect_error open_end "end \\" "continuation runs past the end of the file: end"
} -match glob -result {{exit [1-9]*} 1 *}

# Kit name
puts "rules: kit name"

tcltest::test kit-unknown {a kit other than ihp-sg13g2 stops the run} -body {
    lassign [run_rules -kit nokit -pdk_root $pdk_root \
        -out [file join $output nokit.tcl] -doc [file join $output nokit.md]] code stdout stderr
    list "exit $code: $stderr" [file exists [file join $output nokit.tcl]]
} -match glob -result {{exit [1-9]*: rules: error: unknown kit 'nokit': rules can be built for ihp-sg13g2 only} 0}

common::finish rules {file delete -force $::output}

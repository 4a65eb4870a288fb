# Site abstract from the row template
#
# Usage: tclsh tech/site_lef.tcl OUTPUT

source [file join [file dirname [info script]] template.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tech/site_lef.tcl OUTPUT"
    exit 2
}
set output [lindex $argv 0]
set width [dict get $template::choices site_width]
set height [dict get $template::choices row_height]

# Write through a scratch file so a failed run leaves nothing behind
file mkdir [file dirname $output]
set handle [open $output.tmp w]
puts $handle "VERSION 5.7 ;"
puts $handle "SITE csl_site"
puts $handle "  CLASS CORE ;"
puts $handle "  SYMMETRY X Y ;"
puts $handle [format "  SIZE %.3f BY %.3f ;" [expr {$width / 1000.0}] [expr {$height / 1000.0}]]
puts $handle "END csl_site"
puts $handle "END LIBRARY"
close $handle
file rename -force $output.tmp $output
puts "site_lef: wrote $output"

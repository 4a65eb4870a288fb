# Worst path of the hand-mapped counter

set corner [expr {[info exists ::env(STA_CORNER)] ? $::env(STA_CORNER) : "ss_cold"}]
puts "sta: counter at $corner"
read_liberty lib/skelvo_csl_$corner.lib
read_verilog block/csl_counter.v
link_design csl_counter

# Start at every flip-flop's Q. csl_dffr_1 has no clock to Q or setup arc
# in the Liberty yet, so the paths between flip-flops are unconstrained.
set starts [get_pins -of_objects [get_cells -filter "ref_name == csl_dffr_1"] -filter "direction == output"]
report_checks -unconstrained -from $starts -fields {slew cap} -digits 3
exit

# Timing of the routed counter

source [file join [file dirname [info script]] sta_common.tcl]

set corner $::env(STA_CORNER)
set period 20.0
set input_slew 0.15
set port_delay 0.0
set reset_delay 0.0
say "design csl_counter at $corner"

# Read the routed netlist and its parasitics
read_design $corner build/block/csl_counter.v csl_counter
read_parasitics build/block/csl_counter.spef {bias/VBP enable_tie/LO}

# Clock CLK through its buffers, with the other ports on the same edge and
# each output loaded by one csl_inv_1 input of this corner
set output_load [get_property [get_lib_pins skelvo_csl_$corner/csl_inv_1/A] capacitance]
create_clock -name CLK -period $period [get_ports CLK]
set_propagated_clock [all_clocks]
set_input_delay $port_delay -clock CLK [delete_from_list [all_inputs] [get_ports {CLK RESET_B}]]

# Release RESET_B on CLK's falling edge, as a reset synchroniser does, so
# that recovery and removal each have half a period
set_input_delay $reset_delay -clock CLK -clock_fall [get_ports RESET_B]
set_input_transition $input_slew [all_inputs]
set_output_delay $port_delay -clock CLK [all_outputs]
set_load $output_load [all_outputs]
say [format "constraint period %.3f ns" $period]
say [format "constraint input_slew %.3f ns" $input_slew]
say [format "constraint port_delay %.3f ns" $port_delay]
say [format "constraint reset_delay_after_fall %.3f ns" $reset_delay]
say [format "constraint output_load %.5f pF" $output_load]
check_constraints

# Report the asynchronous and pulse width checks, then the worst paths,
# the checks and the least period
report_check_types -recovery -removal -min_pulse_width -digits 3
report_clock_min_period
report_design $corner $period
say "done csl_counter $corner"

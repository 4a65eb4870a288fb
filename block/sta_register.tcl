# Timing of the register bench's csl_buf_1 branch

source [file join [file dirname [info script]] sta_common.tcl]

set corner $::env(STA_CORNER)
set period 20.0
set source_slew 0.05
set sample_before 0.5
say "design register_buf at $corner"

# Read the netlist, which has no wiring
read_design $corner block/register_buf.v register_buf

# Clock as the bench does. D changes half a period ahead of each rising
# edge, so it is launched on the falling edge. Q2 is read sample_before
# ahead of the next edge at the CLK pins, and RESET_B is held high.
create_clock -name CLK -period $period [get_ports CLK]
set_propagated_clock [all_clocks]
set_input_delay 0 -clock CLK -clock_fall [get_ports D]
set_input_transition $source_slew [get_ports {CLK D}]
set_output_delay $sample_before -clock CLK -reference_pin [get_pins second/CLK] [get_ports Q]
set_load 0 [get_ports Q]
set_case_analysis 1 [get_ports RESET_B]
say [format "constraint period %.3f ns" $period]
say [format "constraint source_slew %.3f ns" $source_slew]
say [format "constraint sample_before %.3f ns" $sample_before]
check_constraints

# Report the worst paths, the checks and the least period
set least [report_design $corner $period]

# Report the paths at the least period
create_clock -name CLK -period $least [get_ports CLK]
report_checks -path_delay max -group_path_count 3 -format end -digits 3
say "done register_buf $corner"

# Run by sta with VIEW, RESULTS and READOUT_ROOT in the environment.
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
read_liberty $lib_dir/sky130_fd_sc_hd__$::env(VIEW).lib
read_verilog $::env(RESULTS)/6_final.v
link_design lif_aer
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(READOUT_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

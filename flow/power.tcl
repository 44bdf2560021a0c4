# Run by sta with MHZ, VCD and RESULTS in the environment.
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
read_liberty $lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $::env(RESULTS)/6_final.v
link_design lif_aer
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(READOUT_ROOT)/flow/constraint.sdc
create_clock -name clk -period [expr {1000.0 / $::env(MHZ)}] [get_ports CLK]

# The power of a clock tree follows the SDC period, not the VCD, so the SPIKE clocks get the
# period of the trains (a very long one for the runs without spikes).
for {set i 0} {$i < 8} {incr i} {
  create_clock -name spike$i -period $::env(SPIKE_PERIOD) -waveform {0 190} [get_ports "SPIKE\[$i\]"]
}
set_propagated_clock [all_clocks]
read_vcd -scope lif_aer_power_tb/dut $::env(VCD)
report_activity_annotation
report_power -digits 4

# design_power lists internal, switching, leakage and total for the design, then the same four
# for the sequential, combinational and clock groups.
set power [sta::design_power [sta::cmd_scene]]
puts "total_uw = [format %.3f [expr {1e6 * [lindex $power 3]}]]"
puts "clock_tree_uw = [format %.3f [expr {1e6 * [lindex $power 15]}]]"

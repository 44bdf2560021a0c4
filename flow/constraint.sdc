current_design lif_aer

set clock_period 20.0
set io_delay [expr {0.2 * $clock_period}]

# CLOCKS
create_clock -name clk -period $clock_period [get_ports CLK]

# Each SPIKE pin clocks its own capture counter. Spikes are at least 0.47 us apart and at least
# 0.15 us wide, so a 400 ns clock with a 150 ns high phase bounds them.
set spike_clocks {}
for {set i 0} {$i < 8} {incr i} {
  create_clock -name spike$i -period 400.0 -waveform {0 150} [get_ports "SPIKE\[$i\]"]
  lappend spike_clocks spike$i
}

# CROSSINGS
# Capture counter to the first synchroniser stage. Only one Gray bit moves a spike, so the path
# needs no phase relation, only a bound well under a CLK period, taken without the latency of
# either tree. It is kept out of hold repair, and no clock groups are set, since they would
# leave the crossing unconstrained.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks $spike_clocks] -to [get_clocks clk]
set_false_path -hold -from [get_clocks $spike_clocks] -to [get_clocks clk]

# RST_N clears the capture counters with no relation to SPIKE. From zero only bit 0 can move, so
# a spike during the release leaves a valid count either way.
set_false_path -from [get_ports RST_N] -to [get_clocks $spike_clocks]

# PORTS
set_input_delay $io_delay -clock clk [get_ports {RST_N EN[*] EV_READY}]
set_output_delay $io_delay -clock clk [get_ports {EV_VALID EV_ADDR[*] OVERFLOW}]

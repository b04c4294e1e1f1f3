# Routed timing at one corner

# Read the routed logic at the corner that NEWDIP_CORNER names
# Each corner gets a session of its own, so that no clock latency mixes the two.
set corner $::env(NEWDIP_CORNER)
set results $::env(NEWDIP_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set libraries [dict create \
  slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

puts "report: reading the routed logic at $corner"
read_liberty [dict get $libraries $corner]
read_db $results/5_route.odb

# Extract the routed wiring
puts "report: extracting the routed wiring"
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $results/5_route_$corner.spef
read_spef $results/5_route_$corner.spef

# Read the constraints against the built tree
set ::clock_tree_built 1
source $::env(NEWDIP_SDC)
set_propagated_clock [all_clocks]

# List what the constraints leave out
puts "report: checking the constraints"
check_setup -verbose

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# List every endpoint that misses, with the start of its worst path
foreach delay_type {max min} {
  foreach path [find_timing_paths -path_delay $delay_type -group_path_count 1000 -endpoint_path_count 1 \
                  -slack_max 0 -sort_by_slack] {
    puts [format "report: %s late at %s from %s, slack %.3f ns" \
            [expr {$delay_type eq "max" ? "setup" : "hold"}] \
            [get_full_name [get_property $path endpoint]] \
            [get_full_name [get_property $path startpoint]] [get_property $path slack]]
  }
}

# Give comp's margin to its falling-edge registers
set comp_path [find_timing_paths -from [get_ports comp] -path_delay max]
puts [format "comp_slack_%s_ns = %.3f" $corner [get_property $comp_path slack]]

# Print the worst slacks
set setup [worst_slack -max]
set hold [worst_slack -min]
puts [format "setup_slack_%s_ns = %.3f" $corner $setup]
puts [format "hold_slack_%s_ns = %.3f" $corner $hold]

# Time the last decision to the DAC pins
# The path starts at the stage's clock pin, runs through the tree and the inverter of
# the falling-edge clock to the bit-5 flip-flop, and through its mux to each DAC pin.
set bit5 [get_cells -hierarchical *lsb_match*]
if { [llength $bit5] == 0 } {
  puts "report: the bit-5 flip-flop dpcsn.lsb_match is not in the netlist"
  exit 1
}
set dac_pins [get_ports {dacp* dacn*}]
set fall_edge [sta::time_sta_ui [lindex [[get_clocks clk] waveform] 1]]
set worst 0.0
set worst_path ""
foreach path [find_timing_paths -from $bit5 -to $dac_pins -path_delay max \
                -group_path_count 100 -endpoint_path_count 1 -unique_paths_to_endpoint] {
  set arrival [get_property [lindex [get_property $path points] end] arrival]
  set delay [expr {$arrival - $fall_edge}]
  puts [format "report: %s to %s, %.3f ns" [get_full_name [get_property $path startpoint]] \
          [get_full_name [get_property $path endpoint]] $delay]
  if { $delay > $worst } {
    set worst $delay
    set worst_path $path
  }
}
if { $worst_path eq "" } {
  puts "report: no path from the bit-5 flip-flop reaches a DAC pin"
  exit 1
}
report_checks -from $bit5 -to [get_property $worst_path endpoint] -path_delay max \
  -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts [format "decision_to_dac_%s_ns = %.3f" $corner $worst]

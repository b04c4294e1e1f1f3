# Decision to DAC on a synthesised netlist

# Read the netlist that NEWDIP_NETLIST names at the slow corner
set top $::env(NEWDIP_TOP)
read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_verilog $::env(NEWDIP_NETLIST)
link_design $top

# Time it as the routed logic
# The netlists have no clock tree, so the path starts at the clock pin and runs through
# the inverter of the falling-edge clock alone.
create_clock -name clk -period 5.0 [get_ports clk]
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]

# Load each bit with its DAC pin
set_load 0.031 [get_ports {dac_code[1] dac_complement[1]}]
set_load 0.025 [get_ports {dac_code[2] dac_complement[2]}]
set_load 0.019 [get_ports {dac_code[3] dac_complement[3]}]
set_load 0.015 [get_ports {dac_code[4] dac_complement[4]}]
set_load 0.013 [get_ports {dac_code[5] dac_complement[5]}]
set_load 0.010 [get_ports code_lsb]

# End every output on the next rising edge, so that its paths are timed
set_output_delay 0.0 -clock clk [all_outputs]

# Find the worst path from the bit-5 flip-flop to a DAC bit
# Synthesis names the reference's flip-flop after code_lsb, which it drives alone.
set bit5 [get_cells -quiet {*lsb_match* *lsb_decision* *code_lsb*}]
if { [llength $bit5] == 0 } {
  puts "reference: no bit-5 flip-flop in $top"
  exit 1
}
set worst_path ""
set worst 0.0
foreach path [find_timing_paths -from $bit5 -to [get_ports {dac_code* dac_complement*}] -path_delay max \
                -group_path_count 10 -endpoint_path_count 1 -unique_paths_to_endpoint] {
  set arrival [get_property [lindex [get_property $path points] end] arrival]
  if { $arrival > $worst } {
    set worst $arrival
    set worst_path $path
  }
}
if { $worst_path eq "" } {
  puts "reference: no path from the bit-5 flip-flop reaches dac_code in $top"
  exit 1
}
report_checks -from $bit5 -to [get_property $worst_path endpoint] -path_delay max \
  -fields {slew cap fanout} -digits 3

# Count from the falling edge that clocks the flip-flop
set fall_edge [sta::time_sta_ui [lindex [[get_clocks clk] waveform] 1]]
puts [format "%s_decision_to_dac_ns = %.3f" $top [expr {$worst - $fall_edge}]]
exit 0

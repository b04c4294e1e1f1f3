# Newdip logic constraints

source /opt/signoff/sdc.tcl

# Clock the logic at the bit clock, 200 MHz
create_clock -name clk -period 5.0 [get_ports clk]

# Derate every cell and net by 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs as a buffer of drive 4 would
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]

# Load each analog pin with its gates and 10 fF of wire, in pF
# The gate charge of each pin comes from flow/pin_loads.sp at ss, 1.08 V, 100 C, and the
# 10 fF is the wire estimate that the stage puts on its long logic nets.
set_load 0.010 [all_outputs]
set_load 0.031 [get_ports {dacp[1] dacn[1]}]
set_load 0.025 [get_ports {dacp[2] dacn[2]}]
set_load 0.019 [get_ports {dacp[3] dacn[3]}]
set_load 0.015 [get_ports {dacp[4] dacn[4]}]
set_load 0.013 [get_ports {dacp[5] dacn[5] term}]
set_load 0.122 [get_ports en]
set_load 0.016 [get_ports {sample hold}]
set_load 0.024 [get_ports comp_clk]
set_load 0.032 [get_ports amp]
set_load 0.067 [get_ports amp_rst]

# Count the port budgets from the registers' mean clock arrival
set outside [at_mean_arrival clk]

# Time the comparator's ports from the strobe at comp_clk
# comp_clk lags the registers' clock by its gate and output buffer, about 0.28 ns at
# slow, so the comparator's budgets count from a generated clock on the pin. It exists
# once the tree is built, and before that the registers' clock stands in for it.
set strobe $outside
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  create_generated_clock -name strobe -source [get_ports clk] -combinational [get_ports comp_clk]
  set strobe [list -clock strobe]
}

# Take comp 1 ns after the strobe
# The StrongARM latch decides within 1 ns of the rising edge that strobes it at the slow
# corner, and a falling-edge register takes the decision half a cycle later. Its output
# cannot move before the strobe.
set_input_delay {*}$strobe -max 1.0 [get_ports comp]
set_input_delay {*}$strobe -min 0.0 [get_ports comp]

# Settle the DAC pins 1.75 ns before the strobe reaches the latch
# A trial bit or the final code leaves a falling-edge register half a cycle before the
# next strobe. With the latch's clock held low, the settling fixture of
# benches/review/settling.sp puts the preamp's output within 0.1 LSB of its final value
# 1.72 ns after the DAC pin's edge at slow, the slowest corner that the flow times. At
# cold the drawn CDAC's small groups take 2.82 ns, more than the half cycle, which
# signoff/pending lists (doc/flow.md). en and term switch the same drivers.
set dac_pins [get_ports {dacp* dacn* term en}]
set_output_delay {*}$strobe -max 1.75 $dac_pins
set_output_delay {*}$strobe -min 0.0 $dac_pins

# Give the dithered data a whole cycle
# A select mux's A1 input carries its block's dithered value, which reaches the DAC only
# when the bit-5 flip-flop selects it at F_8, a cycle after the last search bit settles
# at F_7. Through the search the mux passes its A0 input, the trial bits.
set dithered_inputs [get_pins -hierarchical *_side/A1]
set_multicycle_path -setup 2 -through $dithered_inputs
set_multicycle_path -hold 1 -through $dithered_inputs

# Reach the phase pins before the next edge of either polarity
# The phase plan puts each analog event half a cycle from the next one that depends on it.
set phase_pins [get_ports {comp_clk amp amp_rst}]
set_output_delay {*}$outside -max 0.0 $phase_pins
set_output_delay {*}$outside -max 0.0 -clock_fall -add_delay $phase_pins
set_output_delay {*}$outside -min 0.0 $phase_pins
set_output_delay {*}$outside -min 0.0 -clock_fall -add_delay $phase_pins

# Open the top-plate switches 1.2 ns before en
# sample falls at R_3, and the switch's segments open up to 1.2 ns after its top-plate
# switches (extracted, at cold), all before en turns the DAC drivers on at F_3.
set_output_delay {*}$outside -max 1.2 -clock_fall [get_ports sample]
set_output_delay {*}$outside -min 0.0 [get_ports sample]

# Hold the back-end 0.3 ns before the amplifier lets go
# hold rises at R_19, the back-end's switch opens up to 0.3 ns after it, and amp falls
# at F_19.
set_output_delay {*}$outside -max 0.3 -clock_fall [get_ports hold]
set_output_delay {*}$outside -min 0.0 [get_ports hold]

# Give the reported codes one cycle
# They change at R_19 and stay for the 20 cycles of a conversion, so the back-end reads
# them at leisure.
set report_pins [get_ports {code* code_new* dither valid}]
set_output_delay {*}$outside -max 0.0 $report_pins
set_output_delay {*}$outside -min 0.0 $report_pins

# Bound the asynchronous inputs by one cycle
# rst_n and pd come from the system without a clock, and the logic synchronises their
# release. dither_en is a mode setting with no clock of its own.
# The input delay only ties them to the clock, and the bound replaces its setup check.
set async_pins [get_ports {rst_n pd dither_en}]
set_input_delay {*}$outside 0.0 $async_pins
set_max_delay 5.0 -ignore_clock_latency -from $async_pins
set_false_path -hold -from $async_pins

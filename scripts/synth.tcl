# Newdip logic synthesis
# Run by make synth, which sets LIBERTY to the kit's typical Liberty file.

yosys -import

set liberty $::env(LIBERTY)
set sources {rtl/newdip_sar.sv rtl/newdip_dpcsn.sv rtl/newdip_dac_select.sv rtl/newdip_lfsr.sv rtl/newdip_clock_gate.sv}
set output build/synth/newdip_sar.v

# Read the kit's cells, then the logic with its kit-cell instances
# The cells are read first so that the frontend finds the clock gate and the DAC's muxes.
read_liberty -lib $liberty
read_slang -D SYNTHESIS {*}$sources --top newdip_sar
hierarchy -check -top newdip_sar

# Map to generic gates and flip-flops
synth -top newdip_sar -flatten

# Map onto the kit's flip-flops and gates
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Tie constants to the kit's tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Stop on anything left unmapped or undriven
check -assert -mapped
stat -liberty $liberty

write_verilog -noattr -noexpr $output

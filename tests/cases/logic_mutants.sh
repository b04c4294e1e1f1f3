#!/usr/bin/env bash
# Logic benches on mutant copies of the RTL

set -euo pipefail
mutants=build/mutants

# Copy rtl/ and change one file
mutate() {
    local name=$1 file=$2 expression=$3
    mkdir -p "$mutants/$name"
    cp rtl/*.sv "$mutants/$name/"
    sed -i "$expression" "$mutants/$name/$file"
    if cmp -s "rtl/$file" "$mutants/$name/$file"; then
        echo "mutants: $name left $file unchanged"
        exit 1
    fi
}

# Write the mutants
rm -rf "$mutants" && mkdir -p "$mutants"
mutate end_code_unknown newdip_dpcsn.sv "s/assign end_code = .*/assign end_code = 1'bx;/"
mutate lsb_match_unknown newdip_dpcsn.sv "s/lsb_match <= ~(decision ^ sign);/lsb_match <= 1'bx;/"
mutate sign_stuck newdip_lfsr.sv "s/assign sign = state\[15\];/assign sign = 1'b1;/"
mutate reset_in_power_down newdip_sar.sv "s/\.rst_n  (rst_n),/.rst_n  (run_n),/"

# Reset the generator synchronously from the run reset, which only a release reaches
mutate restart_at_release newdip_sar.sv "s/\.rst_n  (rst_n),/.rst_n  (run_n),/"
sed -i 's/always_ff @(posedge clk or negedge rst_n)/always_ff @(posedge clk)/' "$mutants/restart_at_release/newdip_lfsr.sv"
grep -q 'always_ff @(posedge clk)$' "$mutants/restart_at_release/newdip_lfsr.sv"

# Run both benches on each mutant
for name in end_code_unknown lsb_match_unknown sign_stuck reset_in_power_down restart_at_release; do
    copy=$mutants/$name
    echo "mutants: $name"
    iverilog -g2012 -o "$copy/dpcsn.vvp" tb/dpcsn_tb.sv "$copy/newdip_dpcsn.sv" "$copy/newdip_dac_select.sv"
    iverilog -g2012 -o "$copy/sar.vvp" tb/sar_tb.sv "$copy/newdip_sar.sv" "$copy/newdip_dpcsn.sv" \
        "$copy/newdip_dac_select.sv" "$copy/newdip_lfsr.sv" "$copy/newdip_clock_gate.sv"
    { vvp -n "$copy/dpcsn.vvp"; vvp -n "$copy/sar.vvp"; } | grep -E '^[a-z_]+ = [0-9]+$' | sed 's/^/  /'
done

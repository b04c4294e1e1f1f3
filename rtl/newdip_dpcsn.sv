// Delay-reduced post-dither code selection network

module newdip_dpcsn (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       last,
    input  logic       decision,
    input  logic [1:4] code_upper,
    input  logic       sign,
    input  logic       dither_en,
    output logic       code_lsb,
    output logic [1:5] code_new
);

    logic       lsb_match;
    logic       end_code;
    logic [1:2] block1_step, block1_data;
    logic [1:2] block2_step, block2_data;

    // Latch bit 5 already compared with the sign
    // A single flip-flop drives both block muxes and bit 5, so a late decision
    // cannot leave the two blocks with different copies of it.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            lsb_match <= 1'b0;
        else if (last)
            lsb_match <= ~(decision ^ sign);

    // Precompute each block plus or minus one
    assign block1_step = sign ? code_upper[1:2] + 2'd1 : code_upper[1:2] - 2'd1;
    assign block2_step = sign ? code_upper[3:4] + 2'd1 : code_upper[3:4] - 2'd1;

    // Flag the end codes, where the dither turns inward
    assign end_code = &(code_upper ^ {4{~sign}});

    // Fold the carry conditions into the mux data
    assign block2_data = (dither_en && !end_code) ? block2_step : code_upper[3:4];
    assign block1_data = (dither_en && !end_code && (code_upper[3] == sign) && (code_upper[4] == sign))
                         ? block1_step : code_upper[1:2];

    // Select after the last decision
    assign code_new[1:2] = lsb_match ? block1_data : code_upper[1:2];
    assign code_new[3:4] = lsb_match ? block2_data : code_upper[3:4];
    assign code_new[5]   = lsb_match ^ sign ^ ~dither_en;

    assign code_lsb = ~(lsb_match ^ sign);

endmodule

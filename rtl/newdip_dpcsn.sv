// Delay-reduced post-dither code selection network

module newdip_dpcsn (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       trial_lsb,
    input  logic       last,
    input  logic       decision,
    input  logic [1:4] code_upper,
    input  logic       sign,
    input  logic       dither_en,
    output logic       code_lsb,
    output logic [1:5] dac_code,
    output logic [1:5] dac_complement
);

    logic       lsb_match;
    logic       lsb_base;
    logic       end_code;
    logic [1:2] block1_step, block1_data;
    logic [1:2] block2_step, block2_data;

    // Latch bit 5 already compared with the sign
    // A single flip-flop drives both block muxes and bit 5, so a late decision
    // cannot leave the two blocks with different copies of it. It stays low through
    // the search, so the muxes pass the trial bits to the DAC until the last decision.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            lsb_match <= 1'b0;
        else if (start)
            lsb_match <= 1'b0;
        else if (last)
            lsb_match <= ~(decision ^ sign);

    // Hold the other input of the bit-5 XOR
    // It is the trial bit 5 through the search and the sign after the last decision,
    // so bit 5 reaches the DAC through the XOR alone in both.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            lsb_base <= 1'b0;
        else if (start)
            lsb_base <= 1'b0;
        else if (last)
            lsb_base <= sign ^ ~dither_en;
        else if (trial_lsb)
            lsb_base <= 1'b1;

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
    // Each DAC pin, p side and n side alike, is one mux or XOR after lsb_match.
    newdip_dac_select select (
        .lsb_match     (lsb_match),
        .lsb_base      (lsb_base),
        .search_code   (code_upper),
        .dithered_code ({block1_data, block2_data}),
        .dac_code      (dac_code),
        .dac_complement(dac_complement)
    );

    assign code_lsb = ~(lsb_match ^ sign);

endmodule

// Conventional post-dither adder, reference for the DPCSN

module newdip_dpcsn_adder (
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

    logic       lsb_decision;
    logic       lsb_trial;
    logic       final_code;
    logic [1:5] code;
    logic [1:5] dithered;

    // Latch the last decision as it comes
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            lsb_decision <= 1'b0;
        else if (start)
            lsb_decision <= 1'b0;
        else if (last)
            lsb_decision <= decision;

    // Hold the trial bit 5 and the end of the search
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            lsb_trial  <= 1'b0;
            final_code <= 1'b0;
        end else if (start) begin
            lsb_trial  <= 1'b0;
            final_code <= 1'b0;
        end else if (last)
            final_code <= 1'b1;
        else if (trial_lsb)
            lsb_trial <= 1'b1;

    // Add the dither after the last decision, inward at the ends
    assign code = {code_upper, lsb_decision};

    always_comb
        if (!dither_en)
            dithered = code;
        else if (sign)
            dithered = (code == 5'd31) ? 5'd30 : code + 5'd1;
        else
            dithered = (code == 5'd0) ? 5'd1 : code - 5'd1;

    // Pass the search until the last decision
    assign dac_code = final_code ? dithered : {code_upper, lsb_trial};
    assign dac_complement = ~dac_code;
    assign code_lsb = lsb_decision;

endmodule

// DAC code select

module newdip_dac_select (
    input  logic       lsb_match,
    input  logic       lsb_base,
    input  logic [1:4] search_code,
    input  logic [1:4] dithered_code,
    output logic [1:5] dac_code,
    output logic [1:5] dac_complement
);

    logic [1:4] search_complement, dithered_complement;

    // Precompute the p side's complements before the last decision
    assign search_complement   = ~search_code;
    assign dithered_complement = ~dithered_code;

`ifndef SYNTHESIS
    // Model the kit cells in simulation
    assign dac_code[1:4]       = lsb_match ? dithered_code : search_code;
    assign dac_complement[1:4] = lsb_match ? dithered_complement : search_complement;
    assign dac_code[5]         = lsb_match ^ lsb_base;
    assign dac_complement[5]   = ~(lsb_match ^ lsb_base);
`else
    // Instantiate one kit cell a DAC pin
    // Synthesis would otherwise share each pin pair's mux and invert it for the p side,
    // which puts a second cell between the bit-5 flip-flop and half of the drivers.
    for (genvar index = 1; index <= 4; index++) begin : select
        sg13g2_mux2_1 n_side (
            .X (dac_code[index]),
            .A0(search_code[index]),
            .A1(dithered_code[index]),
            .S (lsb_match)
        );
        sg13g2_mux2_1 p_side (
            .X (dac_complement[index]),
            .A0(search_complement[index]),
            .A1(dithered_complement[index]),
            .S (lsb_match)
        );
    end

    sg13g2_xor2_1 n_lsb (
        .X(dac_code[5]),
        .A(lsb_match),
        .B(lsb_base)
    );
    sg13g2_xnor2_1 p_lsb (
        .Y(dac_complement[5]),
        .A(lsb_match),
        .B(lsb_base)
    );
`endif

endmodule

// Dither sign generator

module newdip_lfsr (
    input  logic clk,
    input  logic rst_n,
    input  logic advance,
    output logic sign
);

    localparam logic [15:1] SEED = 15'h4A5B;

    logic [15:1] state;

    // Step x^15 + x^14 + 1 once a conversion
    // The all-zero state would lock the sequence, so it reloads the seed. A model that
    // starts with rst_n already low and its registers at zero lands there too.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            state <= SEED;
        else if (advance)
            state <= (state == '0) ? SEED : {state[14:1], state[15] ^ state[14]};

    assign sign = state[15];

endmodule

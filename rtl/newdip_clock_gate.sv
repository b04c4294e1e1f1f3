// Logic clock gate

module newdip_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifndef SYNTHESIS
    // Model the kit cell in simulation, since Icarus and Verilator cannot read its timing model
    logic enable_latched;

    always_latch
        if (!clk) enable_latched = enable;

    assign gated_clk = clk & enable_latched;
`else
    sg13g2_lgcp_1 gate (
        .GCLK(gated_clk),
        .CLK (clk),
        .GATE(enable)
    );
`endif

endmodule

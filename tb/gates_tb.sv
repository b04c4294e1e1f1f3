// Synthesised logic against the RTL

`timescale 1ns / 1ps

module gates_tb;

    localparam real PERIOD = 5.0;
    localparam int  CYCLES = 4000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    logic       dither_en = 1'b1;
    logic       comp = 1'b0;
    logic       rtl_sample, rtl_comp_clk, rtl_en, rtl_term, rtl_amp, rtl_amp_rst, rtl_hold, rtl_dither, rtl_valid;
    logic       gate_sample, gate_comp_clk, gate_en, gate_term, gate_amp, gate_amp_rst, gate_hold, gate_dither, gate_valid;
    logic [1:5] rtl_dacp, rtl_dacn, rtl_code, rtl_code_new;
    logic [1:5] gate_dacp, gate_dacn, gate_code, gate_code_new;
    int         mismatches = 0;
    int         compared = 0;
    int         pd_changes = 0;
    int         dither_changes = 0;
    int         resets = 0;

    newdip_sar rtl (
        .clk(clk), .rst_n(rst_n), .pd(pd), .dither_en(dither_en), .comp(comp),
        .sample(rtl_sample), .comp_clk(rtl_comp_clk), .en(rtl_en), .dacp(rtl_dacp), .dacn(rtl_dacn),
        .term(rtl_term), .amp(rtl_amp), .amp_rst(rtl_amp_rst), .hold(rtl_hold), .code(rtl_code),
        .code_new(rtl_code_new), .dither(rtl_dither), .valid(rtl_valid)
    );

    newdip_sar_gates gates (
        .clk(clk), .rst_n(rst_n), .pd(pd), .dither_en(dither_en), .comp(comp),
        .sample(gate_sample), .comp_clk(gate_comp_clk), .en(gate_en), .dacp(gate_dacp), .dacn(gate_dacn),
        .term(gate_term), .amp(gate_amp), .amp_rst(gate_amp_rst), .hold(gate_hold), .code(gate_code),
        .code_new(gate_code_new), .dither(gate_dither), .valid(gate_valid)
    );

    wire [49:0] rtl_outputs = {rtl_sample, rtl_comp_clk, rtl_en, rtl_dacp, rtl_dacn, rtl_term, rtl_amp,
                               rtl_amp_rst, rtl_hold, rtl_code, rtl_code_new, rtl_dither, rtl_valid};
    wire [49:0] gate_outputs = {gate_sample, gate_comp_clk, gate_en, gate_dacp, gate_dacn, gate_term, gate_amp,
                                gate_amp_rst, gate_hold, gate_code, gate_code_new, gate_dither, gate_valid};

    always #(PERIOD / 2) clk = ~clk;

    // Compare every output in the middle of each half cycle
    // Hold reset over four rising edges, since the RTL's registers leave X only on an edge
    always @(clk) begin : compare
        #(PERIOD / 4);
        if ($realtime < 21.0) disable compare;
        compared++;
        if (gate_outputs !== rtl_outputs) begin
            mismatches++;
            if (mismatches <= 10)
                $display("FAIL at %0.2f ns: gates %b, rtl %b", $realtime, gate_outputs, rtl_outputs);
        end
    end

    // Drive a random decision and random power-down and dither changes away from the edges
    initial begin
        #21 rst_n = 1'b1;
        repeat (CYCLES) begin
            @(posedge clk);
            #1.3;
            comp = $urandom % 2;
            if ($urandom % 300 == 0) begin
                pd = ~pd;
                pd_changes++;
            end
            if ($urandom % 500 == 0) begin
                dither_en = ~dither_en;
                dither_changes++;
            end
            if ($urandom % 1500 == 0) begin
                resets++;
                rst_n = 1'b0;
                #1 rst_n = 1'b1;
            end
        end
        $display("gates: %0d comparisons over %0d cycles, %0d pd changes, %0d dither_en changes, %0d resets",
                 compared, CYCLES, pd_changes, dither_changes, resets);
        $display("gate_mismatches = %0d", mismatches);
        $finish;
    end

endmodule

// One conversion's phases for the timing diagram

`timescale 1ns / 1ps

module timing_tb;

    localparam real PERIOD = 5.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    logic       dither_en = 1'b1;
    logic       comp = 1'b0;
    logic       sample, comp_clk, en, term, amp, amp_rst, hold, dither, valid;
    logic [1:5] dacp, dacn, code, code_new;

    newdip_sar dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Decide every bit against an input of +100 mV
    always @(posedge comp_clk)
        comp <= 100.0 > ($itor(int'(dacn)) - 16.0) * 31.25;

    initial begin
        // Release reset after two clock cycles and let two conversions pass
        #12 rst_n = 1'b1;
        @(posedge sample);
        @(posedge sample);
        @(posedge sample);

        // Print every signal each 0.25 ns over one conversion from R_0
        $display("time clk sample en comp_clk term amp amp_rst hold dacn");
        repeat (401) begin
            $display("%0.2f %0d %0d %0d %0d %0d %0d %0d %0d %0d", $realtime, clk, sample, en, comp_clk, term,
                     amp, amp_rst, hold, dacn);
            #0.25;
        end
        $finish;
    end

endmodule

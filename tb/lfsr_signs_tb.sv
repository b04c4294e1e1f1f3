// Dither signs of the logic after a reset

`timescale 1ns / 1ps

module lfsr_signs_tb;

    localparam real PERIOD = 5.0;
    localparam real LSB = 31.25;

    // The count can be set with +conversions=N
    int conversions = 300;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic       dither_en = 1'b1;
    logic       comp = 1'b0;
    logic       sample, comp_clk, en, term, amp, amp_rst, hold, dither, valid;
    logic [1:5] dacp, dacn, code, code_new;

    real vin_mv = 0.0;
    int  conversion = 0;
    int  step;

    newdip_sar dut (.*);

    // Start the clock as the stage benches do, with its first rising edge at 2.5 ns
    initial begin
        #2.5;
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // Decide every bit against the input, with the termination's half LSB
    always @(posedge comp_clk)
        comp <= vin_mv > ($itor(int'(dacn)) - 16.0 + (term ? 0.5 : 0.0)) * LSB;

    // Print the applied dither of every conversion when it is held
    // The input stays between codes 2 and 29, where the dither is never turned inward.
    always @(posedge hold) begin
        #0.1;
        if (rst_n && dut.run_n && conversion < conversions) begin
            step = int'(code_new) - int'(code);
            $display("conversion %0d code %0d code_new %0d sign %0d", conversion, code, code_new, step);
            conversion++;
            vin_mv = -400.0 + 7.3 * (conversion % 110);
        end
    end

    initial begin
        void'($value$plusargs("conversions=%d", conversions));

        // Pulse rst_n low from high, as benches/sources.inc drives it
        #0.5 rst_n = 1'b0;
        #1.55 rst_n = 1'b1;

        wait (conversion == conversions);
        $display("signs: %0d conversions printed", conversions);
        $finish;
    end

endmodule

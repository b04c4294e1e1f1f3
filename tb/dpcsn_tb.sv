// DPCSN against code plus dither

`timescale 1ns / 1ps

module dpcsn_tb;

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       trial_lsb = 1'b0;
    logic       last = 1'b0;
    logic       decision;
    logic [1:4] code_upper;
    logic       sign;
    logic       dither_en;
    logic       code_lsb;
    logic [1:5] dac_code, dac_complement;
    int         failures = 0;
    int         cases = 0;

    newdip_dpcsn dut (.*);

    // Step the network on one falling clock edge
    task automatic falling_edge();
        #2 clk = 1'b0;
        #1 {start, trial_lsb, last} = 3'b000;
        #1 clk = 1'b1;
        #1;
    endtask

    // Check that the p side carries the complement
    task automatic check_complement(string step, int code);
        if ($isunknown(dac_complement) || dac_complement !== ~dac_code) begin
            failures++;
            $display("FAIL %s %0d: dac_complement %b, dac_code %b", step, code, dac_complement, dac_code);
        end
    endtask

    // Give the expected code after the dither
    function automatic int expected(int code, bit positive, bit enabled);
        if (!enabled) return code;
        if (code == 31 && positive) return 30;
        if (code == 0 && !positive) return 1;
        return positive ? code + 1 : code - 1;
    endfunction

    initial begin
        #5 rst_n = 1'b1;
        for (int enabled = 0; enabled < 2; enabled++)
            for (int positive = 0; positive < 2; positive++)
                for (int code = 0; code < 32; code++) begin
                    // Start the search, which the DAC must see unchanged
                    code_upper = code[4:1];
                    decision   = code[0];
                    sign       = positive[0];
                    dither_en  = enabled[0];
                    start      = 1'b1;
                    falling_edge();
                    cases++;
                    if (dac_code !== {code_upper, 1'b0}) begin
                        failures++;
                        $display("FAIL search %0d sign %0d dither_en %0d: dac_code %0d, expected %0d",
                                 code, positive, enabled, dac_code, {code_upper, 1'b0});
                    end
                    check_complement("search", code);

                    // Set the trial bit 5
                    trial_lsb = 1'b1;
                    falling_edge();
                    cases++;
                    if (dac_code !== {code_upper, 1'b1}) begin
                        failures++;
                        $display("FAIL trial bit 5 %0d sign %0d dither_en %0d: dac_code %0d, expected %0d",
                                 code, positive, enabled, dac_code, {code_upper, 1'b1});
                    end
                    check_complement("trial bit 5", code);

                    // Latch bit 5 with the last decision
                    last = 1'b1;
                    falling_edge();
                    cases++;
                    if (dac_code !== 5'(expected(code, positive[0], enabled[0])) || code_lsb !== code[0]) begin
                        failures++;
                        $display("FAIL code %0d sign %0d dither_en %0d: dac_code %0d, expected %0d, lsb %0d",
                                 code, positive, enabled, dac_code, expected(code, positive[0], enabled[0]), code_lsb);
                    end
                    check_complement("code", code);
                end
        $display("dpcsn: %0d cases, %0d failures", cases, failures);
        $display("dpcsn_failures = %0d", failures);
        $finish;
    end

endmodule

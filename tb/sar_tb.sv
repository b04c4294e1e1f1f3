// Sequencer, reset and power-down checks

`timescale 1ns / 1ps

module sar_tb;

    localparam real PERIOD = 5.0;
    localparam real LSB = 31.25;
    localparam int  VALID_FROM = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    logic       dither_en = 1'b1;
    logic       comp = 1'b0;
    logic       sample, comp_clk, en, term, amp, amp_rst, hold, dither, valid;
    logic [1:5] dacp, dacn, code, code_new;

    real vin_mv = 0.0;
    int  reset_unknowns = 0;
    int  pd_toggles = 0;
    int  lfsr_restarts = 0;
    int  hold_misalignments = 0;
    int  valid_misplacements = 0;
    int  conversion_failures = 0;
    int  conversions_checked = 0;

    newdip_sar dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Model the comparator at each strobe
    always @(posedge comp_clk) begin
        real threshold;
        threshold = ($itor(int'(dacn)) - 16.0 + (term ? 0.5 : 0.0)) * LSB;
        comp <= vin_mv > threshold;
    end

    // Collect every register of the logic
    wire [63:0] registers = {dut.release_sync, dut.cycle, dut.sample, dut.amp_armed, dut.hold,
                             dut.en, dut.strobe_window, dut.final_code, dut.amp_window, dut.trial,
                             dut.code, dut.code_new, dut.dither, dut.valid, dut.conversions,
                             dut.dpcsn.lsb_match, dut.dpcsn.lsb_base, dut.dither_source.state};

    // Count unknown output bits
    task automatic check_known(string where);
        logic [49:0] outputs;
        outputs = {sample, comp_clk, en, dacp, dacn, term, amp, amp_rst, hold, code, code_new, dither, valid};
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i])) reset_unknowns++;
        if ($isunknown(outputs)) $display("FAIL unknown output bits %b %s", outputs, where);
    endtask

    // Wait for a number of rising clock edges
    task automatic cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    // Run conversions and check codes, hold timing and valid
    task automatic run_burst(int count, real start_mv);
        int  conversion;
        int  edges;
        int  expected;
        conversion = 0;
        while (conversion < count) begin
            @(posedge sample);
            conversion++;
            vin_mv = start_mv + conversion * 13.7;
            if (vin_mv > 499.0) vin_mv -= 998.0;
            edges = 0;

            // Find the rising edge at which hold rises again
            while (hold && edges < 25) begin
                @(posedge clk);
                edges++;
                #0.1;
            end
            while (!hold && edges < 25) begin
                @(posedge clk);
                edges++;
                #0.1;
            end
            if (edges != 19) begin
                hold_misalignments++;
                $display("FAIL hold rose %0d cycles after sample, expected 19", edges);
            end
            if (valid !== (conversion >= VALID_FROM)) begin
                valid_misplacements++;
                $display("FAIL valid %b on conversion %0d after release", valid, conversion);
            end

            // Check the code of the held conversion
            expected = int'($floor(vin_mv / LSB + 16.0));
            if (expected < 0) expected = 0;
            if (expected > 31) expected = 31;
            conversions_checked++;
            if (int'(code) != expected
                || (dither_en && int'(code_new) != int'(code) + (dither ? 1 : -1))
                || (!dither_en && code_new != code)) begin
                conversion_failures++;
                $display("FAIL vin %.2f mV: code %0d expected %0d, code_new %0d, dither %b",
                         vin_mv, code, expected, code_new, dither);
            end
        end
    endtask

    initial begin
        logic [63:0] frozen;
        logic [15:1] state_before;

        // Reset with the clock running
        $display("reset with rst_n low");
        cycles(3);
        #1 check_known("in reset");
        rst_n = 1'b1;
        cycles(1);
        #1 check_known("after reset");

        // Convert a burst
        $display("first burst, dither on");
        run_burst(12, -480.0);

        // Power down and watch every register
        $display("power-down with the clock running");
        @(negedge clk);
        state_before = dut.dither_source.state;
        #1.3 pd = 1'b1;
        cycles(1);
        #1 check_known("in power-down");
        frozen = registers;
        repeat (200) begin
            @(clk);
            #0.2;
            if (registers !== frozen || (dut.gated_clk !== 1'b0)) pd_toggles++;
        end
        if (dut.dither_source.state !== state_before) begin
            lfsr_restarts++;
            $display("FAIL dither state changed in power-down");
        end

        // Release power-down at ten offsets within one clock period
        for (int offset = 0; offset < 10; offset++) begin
            @(posedge clk);
            #(offset * PERIOD / 10.0) pd = 1'b0;
            $display("burst released %.1f ns after a rising edge", offset * PERIOD / 10.0);
            run_burst(10, -200.0 + offset * 41.0);
            if (offset == 0) begin
                if (dut.dither_source.state === 15'h4A5B) begin
                    lfsr_restarts++;
                    $display("FAIL dither restarted from its seed after power-down");
                end
            end
            @(negedge clk);
            #0.7 pd = 1'b1;
            cycles(3);
        end

        // Convert with dither off
        pd = 1'b0;
        dither_en = 1'b0;
        $display("burst with dither off");
        run_burst(12, -470.0);

        $display("sar: %0d conversions checked", conversions_checked);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("pd_toggles = %0d", pd_toggles);
        $display("lfsr_restarts = %0d", lfsr_restarts);
        $display("hold_misalignments = %0d", hold_misalignments);
        $display("valid_misplacements = %0d", valid_misplacements);
        $display("conversion_failures = %0d", conversion_failures);
        $finish;
    end

endmodule

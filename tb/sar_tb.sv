// Sequencer, reset and power-down checks

`timescale 1ns / 1ps

module sar_tb;

    localparam real PERIOD = 5.0;
    localparam real LSB = 31.25;
    localparam int  VALID_FROM = 3;

    // Reference dither generator, x^15 + x^14 + 1 from the seed 4A5B hex
    localparam logic [15:1] REFERENCE_SEED = 15'h4A5B;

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
    int  dither_mismatches = 0;
    int  dither_positive = 0;
    int  dither_negative = 0;

    logic [15:1] reference_state = REFERENCE_SEED;
    logic        reference_sign;

    newdip_sar dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Advance the reference generator once a conversion
    // The generator steps at the rising edge on which sample rises, so the sign of a
    // conversion is the output bit after that step. Only rst_n restarts it.
    always @(posedge sample)
        reference_state = {reference_state[14:1], reference_state[15] ^ reference_state[14]};

    always @(negedge rst_n)
        reference_state = REFERENCE_SEED;

    assign reference_sign = reference_state[15];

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

    // Give the dithered code of a code under a sign
    function automatic logic [1:5] dithered(logic [1:5] code_in, logic positive, logic enabled);
        if (!enabled) return code_in;
        if (code_in == 5'd31 && positive) return 5'd30;
        if (code_in == 5'd0 && !positive) return 5'd1;
        return positive ? code_in + 5'd1 : code_in - 5'd1;
    endfunction

    // Run conversions and check codes, dither, hold timing and valid
    task automatic run_burst(int count, real start_mv);
        int          conversion;
        int          edges;
        int          level;
        logic [1:5]  expected, expected_new;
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

            // Check the generator's state one conversion after each release
            if (conversion == 1 && dut.dither_source.state !== reference_state) begin
                lfsr_restarts++;
                $display("FAIL dither state %h after the first conversion, reference %h",
                         dut.dither_source.state, reference_state);
            end

            // Check the dither against the reference generator
            // The sign of the code that was decided is compared, so that a wrong code
            // does not count as a wrong dither as well.
            if (dither_en) begin
                if (code_new === code + 5'd1) dither_positive++;
                if (code_new === code - 5'd1) dither_negative++;
            end
            expected_new = dithered(code, reference_sign, dither_en);
            if (code_new !== expected_new || dither !== (expected_new > code)) begin
                dither_mismatches++;
                $display("FAIL code %0d: code_new %0d, dither %b, reference sign %b, expected code_new %0d",
                         code, code_new, dither, reference_sign, expected_new);
            end

            // Check the code of the held conversion
            level = int'($floor(vin_mv / LSB + 16.0));
            if (level < 0) level = 0;
            if (level > 31) level = 31;
            expected = 5'(level);
            conversions_checked++;
            if (code !== expected || code_new !== dithered(expected, reference_sign, dither_en)
                || dither !== (dithered(expected, reference_sign, dither_en) > expected)) begin
                conversion_failures++;
                $display("FAIL vin %.2f mV: code %0d expected %0d, code_new %0d, dither %b, reference sign %b",
                         vin_mv, code, expected, code_new, dither, reference_sign);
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
        $display("dither_mismatches = %0d", dither_mismatches);
        $display("dither_positive = %0d", dither_positive);
        $display("dither_negative = %0d", dither_negative);
        $finish;
    end

endmodule

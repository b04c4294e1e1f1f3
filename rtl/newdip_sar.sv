// Newdip sequencer and SAR logic

module newdip_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       dither_en,
    input  logic       comp,
    output logic       sample,
    output logic       comp_clk,
    output logic       en,
    output logic [1:5] dacp,
    output logic [1:5] dacn,
    output logic       term,
    output logic       amp,
    output logic       amp_rst,
    output logic       hold,
    output logic [1:5] code,
    output logic [1:5] code_new,
    output logic       dither,
    output logic       valid
);

    // Raise valid with the third conversion after the release
    localparam logic [3:0] VALID_FROM = 4'd3;

    logic       gated_clk;
    logic       clear_n;
    logic [1:2] release_sync;
    logic       run_n;
    logic [4:0] cycle, cycle_next;
    logic [3:0] conversions;
    logic       sign;
    logic [1:4] trial;
    logic       strobe_window;
    logic       last, final_code;
    logic       amp_armed, amp_window;
    logic       code_lsb;
    logic [1:5] dac_code, dac_complement;

    // Stop the clock at the root in power-down
    newdip_clock_gate root_gate (
        .clk      (clk),
        .enable   (~pd),
        .gated_clk(gated_clk)
    );

    // Synchronise the release of reset and power-down
    // Both clear through one active-low input, since a kit flip-flop has a single reset pin.
    assign clear_n = rst_n & ~pd;

    always_ff @(posedge gated_clk or negedge clear_n)
        if (!clear_n)
            release_sync <= 2'b00;
        else
            release_sync <= {1'b1, release_sync[1]};

    assign run_n = release_sync[2];

    // Count bit-clock cycles, 20 a conversion
    assign cycle_next = (cycle == 5'd19) ? 5'd0 : cycle + 5'd1;

    always_ff @(posedge gated_clk or negedge run_n)
        if (!run_n)
            cycle <= 5'd19;
        else
            cycle <= cycle_next;

    // Advance the dither before each sample
    // The generator is reset by rst_n alone, so its sequence runs on across power-down.
    newdip_lfsr dither_source (
        .clk    (gated_clk),
        .rst_n  (rst_n),
        .advance(run_n && cycle_next == 5'd0),
        .sign   (sign)
    );

    // Drive the rising-edge phases
    always_ff @(posedge gated_clk or negedge run_n)
        if (!run_n) begin
            sample    <= 1'b0;
            amp_armed <= 1'b0;
            hold      <= 1'b1;
        end else begin
            sample    <= cycle_next < 5'd3;
            amp_armed <= cycle_next >= 5'd9;
            hold      <= cycle_next == 5'd19 || cycle_next < 5'd9;
        end

    // Drive the falling-edge phases
    always_ff @(negedge gated_clk or negedge run_n)
        if (!run_n) begin
            en            <= 1'b0;
            strobe_window <= 1'b0;
            final_code    <= 1'b0;
            amp_window    <= 1'b0;
        end else begin
            if (cycle == 5'd3) begin
                en            <= 1'b1;
                strobe_window <= 1'b1;
            end
            if (cycle == 5'd8) begin
                strobe_window <= 1'b0;
                final_code    <= 1'b1;
                amp_window    <= 1'b1;
            end
            if (cycle == 5'd19) begin
                en         <= 1'b0;
                final_code <= 1'b0;
                amp_window <= 1'b0;
            end
        end

    assign comp_clk = gated_clk & strobe_window;
    assign amp      = amp_armed & amp_window;
    assign amp_rst  = ~amp_window;
    assign term     = final_code;

    // Search bits 1 to 4
    always_ff @(negedge gated_clk or negedge run_n)
        if (!run_n)
            trial <= 4'b0000;
        else if (cycle == 5'd3)
            trial <= 4'b1000;
        else if (cycle >= 5'd4 && cycle <= 5'd7) begin
            trial[cycle - 5'd3] <= comp;
            if (cycle != 5'd7)
                trial[cycle - 5'd2] <= 1'b1;
        end

    // Take the trial bit 5 and the last decision into the DPCSN
    // The DPCSN's muxes carry the search and the dithered code alike, so nothing
    // else lies between its bit-5 flip-flop and the DAC.
    assign last = cycle == 5'd8;

    newdip_dpcsn dpcsn (
        .clk           (gated_clk),
        .rst_n         (run_n),
        .start         (cycle == 5'd3),
        .trial_lsb     (cycle == 5'd7),
        .last          (last),
        .decision      (comp),
        .code_upper    (trial),
        .sign          (sign),
        .dither_en     (dither_en),
        .code_lsb      (code_lsb),
        .dac_code      (dac_code),
        .dac_complement(dac_complement)
    );

    // Drive the DAC
    assign dacn = dac_code;
    assign dacp = dac_complement;

    // Report the held conversion at R_19
    always_ff @(posedge gated_clk or negedge run_n)
        if (!run_n) begin
            code        <= 5'b00000;
            code_new    <= 5'b00000;
            dither      <= 1'b0;
            valid       <= 1'b0;
            conversions <= 4'd0;
        end else if (cycle_next == 5'd19) begin
            code        <= {trial, code_lsb};
            code_new    <= dac_code;
            dither      <= dac_code > {trial, code_lsb};
            valid       <= conversions >= VALID_FROM - 4'd1;
            if (conversions != 4'd15)
                conversions <= conversions + 4'd1;
        end

endmodule

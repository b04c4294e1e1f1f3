// Newdip logic for d_cosim

module newdip_cosim (
    input  logic [4:0]  din,
    output logic [28:0] dout
);

    logic       sample, comp_clk, en, term, amp, amp_rst, hold, dither, valid;
    logic [1:5] dacp, dacn, code, code_new;

    newdip_sar sar (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .pd       (din[2]),
        .dither_en(din[3]),
        .comp     (din[4]),
        .sample   (sample),
        .comp_clk (comp_clk),
        .en       (en),
        .dacp     (dacp),
        .dacn     (dacn),
        .term     (term),
        .amp      (amp),
        .amp_rst  (amp_rst),
        .hold     (hold),
        .code     (code),
        .code_new (code_new),
        .dither   (dither),
        .valid    (valid)
    );

    // Pack the outputs, bit 0 first
    assign dout = {valid, dither, code_new, code, hold, amp_rst, amp, term, dacn, dacp, en, comp_clk, sample};

endmodule

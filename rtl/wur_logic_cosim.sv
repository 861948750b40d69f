// Top of the receiver logic's Icarus image for ngspice d_cosim decks.
`timescale 1ns/1ps

module wur_logic_cosim (
    input  logic        clk,
    input  logic        en_seq,
    input  logic [3:0]  code,
    input  logic        dout,
    input  logic [15:0] addr,
    input  logic [1:0]  tol,
    output logic        bias_en,
    output logic        rst1_n,
    output logic        rst2_n,
    output logic [3:0]  trim,
    output logic        comp_en,
    output logic        valid,
    output logic        match
);

    logic [1:0] start = 2'd0;

    // d_cosim sets the inputs before any process waits on them, so an en_seq that
    // is steady from time zero gives no reset edge and every output stays x.
    // The core sees en_seq as x for the first picosecond and low for the second,
    // which resets every flop whatever its level at time zero. A deck that starts
    // awake relies on this as the power-up reset it cannot show.
    initial begin
        #0.001 start = 2'd1;
        #0.001 start = 2'd2;
    end

    wur_logic core (
        .clk     (clk),
        .en_seq  (start == 2'd2 ? en_seq : start == 2'd1 ? 1'b0 : 1'bx),
        .code    (code),
        .dout    (dout),
        .addr    (addr),
        .tol     (tol),
        .bias_en (bias_en),
        .rst1_n  (rst1_n),
        .rst2_n  (rst2_n),
        .trim    (trim),
        .comp_en (comp_en),
        .valid   (valid),
        .match   (match)
    );

endmodule

// Top of the sequencer's Icarus image for ngspice d_cosim decks.
`timescale 1ns/1ps

module wur_sequencer_cosim (
    input  logic       clk,
    input  logic       en,
    input  logic [3:0] code,
    output logic       bias_en,
    output logic       rst1_n,
    output logic       rst2_n,
    output logic [3:0] trim,
    output logic       comp_en,
    output logic       valid
);

    logic started = 1'b0;

    // d_cosim sets the inputs before any process waits on them, so an en that
    // is low from time zero gives no reset edge and every output stays x.
    // The core sees en as x for the first picosecond, which turns a low en
    // into a negedge once the flops are waiting on it.
    initial #0.001 started = 1'b1;

    wur_sequencer core (
        .clk     (clk),
        .en      (started ? en : 1'bx),
        .code    (code),
        .bias_en (bias_en),
        .rst1_n  (rst1_n),
        .rst2_n  (rst2_n),
        .trim    (trim),
        .comp_en (comp_en),
        .valid   (valid)
    );

endmodule

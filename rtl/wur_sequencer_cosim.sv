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

    logic [1:0] start = 2'd0;

    // d_cosim sets the inputs before any process waits on them, so an en that
    // is steady from time zero gives no reset edge and every output stays x.
    // The core sees en as x for the first picosecond and low for the second,
    // which resets every flop whatever the level of en at time zero. A deck
    // that starts awake relies on this as the power-up reset it cannot show.
    initial begin
        #0.001 start = 2'd1;
        #0.001 start = 2'd2;
    end

    wur_sequencer core (
        .clk     (clk),
        .en      (start == 2'd2 ? en : start == 2'd1 ? 1'b0 : 1'bx),
        .code    (code),
        .bias_en (bias_en),
        .rst1_n  (rst1_n),
        .rst2_n  (rst2_n),
        .trim    (trim),
        .comp_en (comp_en),
        .valid   (valid)
    );

endmodule

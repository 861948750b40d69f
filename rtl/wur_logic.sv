// Logic of the receiver on the switched rail vdd_seq: the wake-up sequencer and the address correlator.
`timescale 1ns/1ps

module wur_logic (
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

    wur_sequencer sequencer (
        .clk     (clk),
        .en      (en_seq),
        .code    (code),
        .bias_en (bias_en),
        .rst1_n  (rst1_n),
        .rst2_n  (rst2_n),
        .trim    (trim),
        .comp_en (comp_en),
        .valid   (valid)
    );

    wur_correlator correlator (
        .clk    (clk),
        .en_seq (en_seq),
        .dout   (dout),
        .valid  (valid),
        .addr   (addr),
        .tol    (tol),
        .match  (match)
    );

endmodule

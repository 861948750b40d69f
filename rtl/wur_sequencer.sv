// Wake-up sequencer that releases the analog blocks in order after en rises.
`timescale 1ns/1ps

module wur_sequencer #(
    parameter int RST1_CYCLE  = 10,
    parameter int RST2_CYCLE  = 11,
    parameter int TRIM_CYCLE  = 12,
    parameter int VALID_CYCLE = 14
) (
    input  logic       clk,
    input  logic       en,
    input  logic [3:0] code,
    output logic       bias_en,
    output logic       rst1_n,               // active low, so 0 V while unpowered
    output logic       rst2_n,
    output logic [3:0] trim,
    output logic       comp_en,
    output logic       valid
);

    // The second synchroniser flop is bias_en, so bias_en rises on cycle 2
    // and every later event is counted from it.
    localparam int BIAS_CYCLE = 2;
    localparam int COUNT_TOP  = VALID_CYCLE - BIAS_CYCLE;

    initial begin
        if (!(BIAS_CYCLE + 1 < RST1_CYCLE && RST1_CYCLE <= RST2_CYCLE &&
              RST2_CYCLE <= TRIM_CYCLE && TRIM_CYCLE <= VALID_CYCLE &&
              COUNT_TOP <= 15))
            $fatal(1, "wur_sequencer: cycles out of order or beyond the 4-bit count");
    end

    logic       en_meta;
    logic [3:0] count;                      // cycles since bias_en, saturates
    logic       trim_step;

    // SYNCHRONISER
    // en is the asynchronous reset of every flop. Only the synchroniser sees
    // its release as a data change, since every other D input is constant
    // until bias_en rises, so the release needs no timing against clk.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            bias_en <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            bias_en <= en_meta;
        end
    end

    // CYCLE COUNTER
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            count <= '0;
        else if (bias_en && count != COUNT_TOP[3:0])
            count <= count + 4'd1;
    end

    // OUTPUT REGISTERS
    // count holds N - 3 just before the Nth edge.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            rst1_n    <= 1'b0;
            rst2_n    <= 1'b0;
            trim_step <= 1'b0;
            valid     <= 1'b0;
        end else begin
            rst1_n    <= count >= 4'(RST1_CYCLE - 3);
            rst2_n    <= count >= 4'(RST2_CYCLE - 3);
            trim_step <= count >= 4'(TRIM_CYCLE - 3);
            valid     <= count >= 4'(VALID_CYCLE - 3);
        end
    end

    // code is a static pin, so gating it with the registered step keeps trim
    // glitch-free without a flop of its own for each bit.
    assign trim    = code & {4{trim_step}};
    assign comp_en = valid;

endmodule

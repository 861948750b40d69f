// Address correlator that raises match once the last 16 bits received equal addr within tol errors.
`timescale 1ns/1ps

module wur_correlator #(
    parameter int BITS      = 16,
    parameter int DECISIONS = 4 * BITS - 2      // the oldest bit's pair to the newest bit's pair
) (
    input  logic            clk,
    input  logic            en_seq,              // power-up reset, low while en is low
    input  logic            dout,
    input  logic            valid,
    input  logic [BITS-1:0] addr,                // addr[BITS-1] is sent first
    input  logic [1:0]      tol,
    output logic            match
);

    localparam int COUNT_WIDTH = $clog2(DECISIONS + 1);

    logic                   sample_clk;
    logic [DECISIONS-1:0]   history;             // newest decision in bit 0
    logic [COUNT_WIDTH-1:0] taken;               // decisions since valid, saturates
    logic                   full;
    logic [BITS-1:0]        right;
    logic [4:0]             wrong;
    logic [4:0]             transitions;
    logic                   legal;

    // BIT COMPARE
    // Decision 4k+1 of the window (oldest first) is history bit DECISIONS-2-4k. A bit counts only
    // when both decisions of its pair agree with it, because a decision just after a falling edge
    // can still read the bit before.
    always_comb begin
        for (int k = 0; k < BITS; k++)
            right[BITS-1-k] = history[DECISIONS-1-4*k] == addr[BITS-1-k] &&
                              history[DECISIONS-2-4*k] == addr[BITS-1-k];
        wrong = '0;
        for (int k = 0; k < BITS; k++)
            wrong += 5'(!right[k]);
    end

    // ADDRESS RULE
    // A start, stop or burst of carrier has at most two transitions and a bit error moves the
    // count by at most two, so an address needs 2 tol + 3 of them to stay clear of both.
    always_comb begin
        transitions = '0;
        for (int k = 0; k < BITS - 1; k++)
            transitions += 5'(addr[k] ^ addr[k+1]);
        legal = transitions >= 5'(2 * tol + 3);
    end

    assign full = taken == COUNT_WIDTH'(DECISIONS);

    // DECISION REGISTER
    // dout is sampled on the falling edge, half a clock after the comparator's decision, so that
    // the latch has settled and the next decision has not started. One inverter makes that edge
    // for every flop. The register shifts from reset on, and only the count waits for valid, so
    // no comparison can reach back before valid.
    assign sample_clk = ~clk;

    always_ff @(posedge sample_clk or negedge en_seq) begin
        if (!en_seq) begin
            history <= '0;
            taken   <= '0;
            match   <= 1'b0;
        end else begin
            history <= {history[DECISIONS-2:0], dout};
            if (valid && !full)
                taken <= taken + 1'b1;
            if (valid && full && legal && wrong <= 5'(tol))
                match <= 1'b1;
        end
    end

endmodule

// Reset test that counts outputs of the receiver logic left X or Z while en_seq is low.
`timescale 1ns/1ps

module wur_sequencer_reset_tb;

    localparam int PERIOD = 1000;

    logic        clk = 1'b0;
    logic        en;                        // en_seq, unknown until the rail is up
    logic [3:0]  code = 4'd8;
    logic        dout = 1'b0;
    logic [15:0] addr = 16'h0F0F;
    logic [1:0]  tol = 2'd0;
    logic        bias_en, rst1_n, rst2_n, comp_en, valid, match;
    logic [3:0]  trim;

    int checks = 0;
    int unknown = 0;

    wur_logic dut (
        .clk     (clk),
        .en_seq  (en),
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

    task automatic check(input string where);
        logic [9:0] outputs;
        int count;
        outputs = {bias_en, rst1_n, rst2_n, trim, comp_en, valid, match};
        count = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        if (en !== 1'b0)
            $fatal(1, "reset test: en is not low at %s", where);
        if (count > 0)
            $display("unknown at %s: %b", where, outputs);
        checks++;
        unknown += count;
    endtask

    // dout toggles a quarter period after each rising edge, as the comparator's latch does
    task automatic clock(input int cycles);
        repeat (cycles) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 4) dout = ~dout;
            #(PERIOD / 4) clk = 1'b0;
        end
    endtask

    initial begin
        // POWER-UP, CLOCK STOPPED
        // en is driven low only at 1 ns, because a level held from time zero
        // gives the asynchronous resets no edge in simulation.
        #1 en = 1'b0;
        #9 check("power-up");
        #10000 check("power-up, 10 us");

        // CLOCK RUNNING, EN LOW
        for (int cycle = 0; cycle < 4; cycle++) begin
            #(PERIOD / 4) clk = 1'b1;
            #(PERIOD / 4) check("clock high");
            #(PERIOD / 4) clk = 1'b0;
            #(PERIOD / 4) check("clock low");
        end
        code = 4'd15;
        clock(1);
        check("code changed");

        // WAKE, THEN EN FALLS WITH THE CLOCK LOW
        #(PERIOD / 4) en = 1'b1;
        clock(20);
        #(PERIOD / 4) en = 1'b0;
        #1 check("en fell, clock low");
        #10000 check("en fell, clock low, 10 us");

        // WAKE, THEN EN FALLS WITH THE CLOCK HIGH
        #(PERIOD / 4) en = 1'b1;
        clock(20);
        #(PERIOD / 4) clk = 1'b1;
        #(PERIOD / 8) en = 1'b0;
        #1 check("en fell, clock high");
        #(PERIOD / 8) clk = 1'b0;
        #10000 check("en fell, clock high, 10 us");

        // WAKE, MATCH, THEN EN FALLS
        // dout carries addr, each bit for four decisions, so match is set when en falls
        #(PERIOD / 4) en = 1'b1;
        clock(16);
        for (int bit_index = 15; bit_index >= 0; bit_index--)
            repeat (4) begin
                #(PERIOD / 2) clk = 1'b1;
                #(PERIOD / 4) dout = addr[bit_index];
                #(PERIOD / 4) clk = 1'b0;
            end
        clock(3);
        if (match !== 1'b1)
            $fatal(1, "reset test: match is %b after the address", match);
        #(PERIOD / 4) en = 1'b0;
        #1 check("en fell after a match");
        #10000 check("en fell after a match, 10 us");

        // EN PULSE SHORTER THAN A CYCLE
        #(PERIOD / 4) en = 1'b1;
        #(PERIOD / 4) clk = 1'b1;
        #(PERIOD / 4) en = 1'b0;
        #1 check("short en pulse");
        #(PERIOD / 4) clk = 1'b0;
        clock(2);
        check("after short en pulse");

        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

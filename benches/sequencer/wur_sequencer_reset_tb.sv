// Reset test that counts sequencer outputs left X or Z while en is low.
`timescale 1ns/1ps

module wur_sequencer_reset_tb;

    localparam int PERIOD = 1000;

    logic       clk = 1'b0;
    logic       en;                         // unknown until the rail is up
    logic [3:0] code = 4'd8;
    logic       bias_en, rst1_n, rst2_n, comp_en, valid;
    logic [3:0] trim;

    int checks = 0;
    int unknown = 0;

    wur_sequencer dut (
        .clk     (clk),
        .en      (en),
        .code    (code),
        .bias_en (bias_en),
        .rst1_n  (rst1_n),
        .rst2_n  (rst2_n),
        .trim    (trim),
        .comp_en (comp_en),
        .valid   (valid)
    );

    task automatic check(input string where);
        logic [8:0] outputs;
        int count;
        outputs = {bias_en, rst1_n, rst2_n, trim, comp_en, valid};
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

    task automatic clock(input int cycles);
        repeat (cycles) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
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

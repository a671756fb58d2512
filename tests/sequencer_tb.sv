// Unit testbench of the wake sequencer: step timing and asynchronous power-down.
`timescale 1ns / 1ps

module sequencer_tb;

    logic seq_clk = 1'b0;
    logic clock_run = 1'b1;
    logic rst_n;
    logic enable;
    logic bias_en, core_en, int_reset, ready;
    int   failures = 0;

    sequencer dut (.*);

    always #4 if (clock_run) seq_clk = ~seq_clk;

    task automatic expect_state(input logic bias, core, reset, valid, input string step);
        if (bias_en !== bias || core_en !== core || int_reset !== reset || ready !== valid) begin
            failures++;
            $display("FAIL %s at %0t: bias_en %b core_en %b int_reset %b ready %b", step, $time,
                     bias_en, core_en, int_reset, ready);
        end
    endtask

    task automatic wake;
        @(posedge seq_clk) #0.5 enable = 1'b1;
    endtask

    initial begin
        // The inputs settle after time zero, as they do at power-up, so the registers see the
        // asynchronous clear as an edge.
        #0.2 rst_n = 1'b0;
        enable = 1'b0;
        #1 expect_state(0, 0, 1, 0, "reset");
        #20 rst_n = 1'b1;
        repeat (4) @(posedge seq_clk);
        #1 expect_state(0, 0, 1, 0, "idle");

        // STEP TIMING
        wake();
        @(posedge seq_clk) #1 expect_state(1, 0, 1, 0, "cycle 0");
        repeat (7) @(posedge seq_clk);
        #1 expect_state(1, 0, 1, 0, "cycle 7");
        @(posedge seq_clk) #1 expect_state(1, 1, 1, 0, "cycle 8");
        repeat (5) @(posedge seq_clk);
        #1 expect_state(1, 1, 1, 0, "cycle 13");
        @(posedge seq_clk) #1 expect_state(1, 1, 0, 0, "cycle 14");
        repeat (9) @(posedge seq_clk);
        #1 expect_state(1, 1, 0, 0, "cycle 23");
        @(posedge seq_clk) #1 expect_state(1, 1, 0, 1, "cycle 24");
        repeat (10) @(posedge seq_clk);
        #1 expect_state(1, 1, 0, 1, "held");

        // ENABLE FALLS, CLOCK STOPS ONE EDGE LATER
        @(posedge seq_clk) #0.5 enable = 1'b0;
        #0.5 expect_state(0, 0, 1, 0, "enable low");
        @(posedge seq_clk) #0.1 clock_run = 1'b0;
        #50 expect_state(0, 0, 1, 0, "clock stopped");
        clock_run = 1'b1;
        #0.1;

        // RESET WITHOUT A CLOCK EDGE
        wake();
        repeat (30) @(posedge seq_clk);
        #1 expect_state(1, 1, 0, 1, "awake again");
        @(negedge seq_clk) clock_run = 1'b0;
        #2 rst_n = 1'b0;
        #0.5 expect_state(0, 0, 1, 0, "rst_n low");
        #10 rst_n = 1'b1;
        clock_run = 1'b1;
        repeat (2) @(posedge seq_clk);
        #1 expect_state(0, 0, 1, 0, "release in the synchroniser");
        @(posedge seq_clk) #1 expect_state(1, 0, 1, 0, "restarted");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule

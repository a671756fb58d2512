// Power-down and wake sequencer for the DAHL modulator.
`timescale 1ns / 1ps

module sequencer (
    input  logic seq_clk,     // 125 MHz from the baseband
    input  logic rst_n,       // asynchronous assert, synchronous release
    input  logic enable,      // burst request, low forces power-down at once
    output logic bias_en,
    output logic core_en,
    output logic int_reset,
    output logic ready
);

    // STEP CYCLES
    localparam int unsigned CoreCycle    = 8;
    localparam int unsigned ReleaseCycle = 14;
    localparam int unsigned ReadyCycle   = 24;

    logic [1:0] reset_sync;
    logic       run_n;
    logic       clock_on;
    logic       gated_clk;
    logic [4:0] cycle;

    // RESET SYNCHRONISER
    // This pair runs on the free clock, because rst_n is usually released while enable is
    // still low and the gated clock is stopped.
    always_ff @(posedge seq_clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    // Enable comes from a register on seq_clk, so its rise needs no synchroniser.
    assign run_n = reset_sync[1] & enable;

    // CLOCK GATE
    // The state registers see no clock while enable is low, so the sequencer draws no
    // switching current in power-down. The latch is transparent while seq_clk is low.
    always_latch begin
        if (!seq_clk) clock_on = enable;
    end

    assign gated_clk = seq_clk & clock_on;

    // STEP COUNTER
    always_ff @(posedge gated_clk or negedge run_n) begin
        if (!run_n)                        cycle <= '0;
        else if (cycle != ReadyCycle[4:0]) cycle <= cycle + 5'd1;
    end

    // CONTROLS
    always_ff @(posedge gated_clk or negedge run_n) begin
        if (!run_n) begin
            bias_en   <= 1'b0;
            core_en   <= 1'b0;
            int_reset <= 1'b1;
            ready     <= 1'b0;
        end else begin
            bias_en   <= 1'b1;
            core_en   <= cycle >= CoreCycle[4:0];
            int_reset <= cycle < ReleaseCycle[4:0];
            ready     <= cycle >= ReadyCycle[4:0];
        end
    end

endmodule

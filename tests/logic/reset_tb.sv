// ----------------------------------------------------------------------------
// reset_tb.sv  unknown outputs of the sequencer and a channel around reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    // ------------------------------------------------------------------------
    // Clock, sequencer and channel logic
    // ------------------------------------------------------------------------

    localparam real CLK_PERIOD  = 10.0;
    localparam int  OUTPUT_BITS = 4 + 8 * 16 + 4 * 5 + 2;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start;
    logic [7:0]  pulses;
    logic [15:0] spacing;
    logic [15:0] width;
    logic [4:1]  hit;
    logic        inject;
    logic        busy;
    logic        done;
    logic        clear;
    logic [15:0] count1, count2, count3, count4;
    logic [15:0] channel_count1, channel_count2, channel_count3, channel_count4;
    logic        cfg_data;
    logic        cfg_shift;
    logic        cfg_load;
    logic        cfg_out;
    logic [4:0]  trim1, trim2, trim3, trim4;
    logic        fast;

    always #(CLK_PERIOD / 2) clk = ~clk;

`include "selftest_channel.svh"

    // ------------------------------------------------------------------------
    // Unknown output bits
    // ------------------------------------------------------------------------
    // Every output bit is sampled on each falling clk edge while sampling is
    // set, and counted once if it was ever x or z.

    logic [OUTPUT_BITS-1:0] outputs;
    bit   [OUTPUT_BITS-1:0] unknown  = '0;
    bit                     sampling = 1'b0;
    int                     samples  = 0;

    assign outputs = {inject, clear, busy, done, count1, count2, count3, count4,
                      channel_count1, channel_count2, channel_count3, channel_count4,
                      trim1, trim2, trim3, trim4, fast, cfg_out};

    always @(negedge clk)
        if (sampling) begin
            samples++;
            for (int index = 0; index < OUTPUT_BITS; index++)
                if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                    unknown[index] = 1'b1;
        end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    task automatic drive_known();
        start     = 1'b0;
        pulses    = 8'd3;
        spacing   = 16'd8;
        width     = 16'd3;
        hit       = 4'b0000;
        cfg_data  = 1'b0;
        cfg_shift = 1'b0;
        cfg_load  = 1'b0;
    endtask

    task automatic command();
        start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;
    endtask

    // a whole frame, most significant bit first, then its load
    task automatic load_frame(input logic [20:0] frame);
        cfg_shift = 1'b1;
        for (int index = 20; index >= 0; index--) begin
            cfg_data = frame[index];
            @(negedge clk);
        end
        cfg_shift = 1'b0;
        cfg_load  = 1'b1;
        @(negedge clk);
        cfg_load  = 1'b0;
    endtask

    task automatic hit_event(input logic [4:1] level);
        hit = level;
        repeat (3) @(negedge clk);
        hit = 4'b0000;
        repeat (3) @(negedge clk);
    endtask

    // watchdog
    initial begin
        #100_000.0;
        $fatal(1, "reset testbench did not finish");
    end

    // ------------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------------

    initial begin

        // power-up reset with known inputs
        rst_n = 1'b0;
        drive_known();
        repeat (2) @(negedge clk);
        sampling = 1'b1;
        repeat (8) @(negedge clk);
        rst_n = 1'b1;
        repeat (20) @(negedge clk);

        // reset in the middle of a sequence, with counts in the bins and
        // codes other than 16 loaded
        load_frame(21'h1a_5c3e);
        command();
        hit_event(4'b0011);
        hit_event(4'b1111);
        if (busy !== 1'b1 || channel_count2 !== 16'd1)
            $fatal(1, "sequence before the reset did not run");
        #2.7;
        rst_n = 1'b0;
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        repeat (20) @(negedge clk);

        // start, hit, the settings and the configuration inputs unknown
        // during reset, with another frame loaded before it
        load_frame(21'h0f_0f0f);
        rst_n     = 1'b0;
        start     = 1'bx;
        hit       = 4'bxxxx;
        pulses    = 'x;
        spacing   = 'x;
        width     = 'x;
        cfg_data  = 1'bx;
        cfg_shift = 1'bx;
        cfg_load  = 1'bx;
        repeat (10) @(negedge clk);
        rst_n = 1'b1;
        drive_known();
        repeat (20) @(negedge clk);

        // a whole sequence after it
        command();
        hit_event(4'b0111);
        repeat (40) @(negedge clk);
        if (done !== 1'b1)
            $fatal(1, "sequence after the unknown inputs did not finish");
        sampling = 1'b0;

        if (samples < 100)
            $fatal(1, "reset testbench took only %0d samples", samples);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish(0);
    end

endmodule

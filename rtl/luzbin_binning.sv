// ----------------------------------------------------------------------------
// luzbin_binning.sv  per-event energy bin counters, clock-gated
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module luzbin_binning #(
    parameter int COUNT_BITS = 16
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  clear,
    input  logic [4:1]            hit,
    output logic [COUNT_BITS-1:0] count1,
    output logic [COUNT_BITS-1:0] count2,
    output logic [COUNT_BITS-1:0] count3,
    output logic [COUNT_BITS-1:0] count4
);

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    // Its clock runs only until the release has passed through, and again
    // from the moment rst_n clears it.

    logic [1:0] reset_pipe;
    logic       reset_n;
    logic       reset_clk;

    luzbin_clock_gate reset_gate (
        .clk       (clk),
        .enable    (!reset_n),
        .gated_clk (reset_clk)
    );

    always_ff @(posedge reset_clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // ------------------------------------------------------------------------
    // Hit synchroniser, first stage
    // ------------------------------------------------------------------------
    // The only registers on the free-running clock. A hit is seen only if it
    // is high across a rising clk edge, so every hit and every gap between
    // events on hit 1 must last one period plus setup and hold (about 11 ns
    // at 100 MHz).

    logic [4:1] hit_meta;

    always_ff @(posedge clk)
        hit_meta <= hit;

    // ------------------------------------------------------------------------
    // Event capture clock
    // ------------------------------------------------------------------------
    // It runs from the edge after a first stage goes high until the event is
    // counted and every stage behind it reads low. Stopped, the capture
    // registers would only load what they hold, so the counts are those of
    // a free-running clock. The gate's own latch resolves the first stage
    // within a full period, as a second flop would.

    logic       capture_clk;
    logic       capture_enable;
    logic [4:1] hit_sync;
    logic       hit1_last;
    logic [4:1] seen;

    assign capture_enable = |hit_meta || |hit_sync || hit1_last || seen[1];

    luzbin_clock_gate capture_gate (
        .clk       (clk),
        .enable    (capture_enable),
        .gated_clk (capture_clk)
    );

    always_ff @(posedge capture_clk)
        hit_sync <= hit_meta;

    // ------------------------------------------------------------------------
    // Event peak
    // ------------------------------------------------------------------------
    // hit1_last is set in reset and the synchroniser has no reset, so a pulse
    // already high when reset is released is skipped rather than counted
    // from its middle.

    logic event_done;

    always_ff @(posedge capture_clk or negedge reset_n)
        if (!reset_n) begin
            hit1_last <= 1'b1;
            seen      <= 4'b0000;
        end else begin
            hit1_last <= hit_sync[1];
            if (hit_sync[1] && (seen[1] || !hit1_last))
                seen <= seen | hit_sync;
            else
                seen <= 4'b0000;
        end

    assign event_done = seen[1] && !hit_sync[1];

    // ------------------------------------------------------------------------
    // Bin select
    // ------------------------------------------------------------------------

    logic [4:1] bump;

    assign bump[4] = event_done &&  seen[4];
    assign bump[3] = event_done && !seen[4] &&  seen[3];
    assign bump[2] = event_done && !seen[4] && !seen[3] &&  seen[2];
    assign bump[1] = event_done && !seen[4] && !seen[3] && !seen[2];

    // ------------------------------------------------------------------------
    // Bin counters
    // ------------------------------------------------------------------------
    // Each counter is clocked only in the cycle that clears it or adds one.
    // A full counter takes no clock from an event, so it saturates at all
    // ones instead of wrapping to a small count. clear wins over an event
    // ending in the same cycle.

    logic [4:1][COUNT_BITS-1:0] count;

    for (genvar k = 1; k <= 4; k++) begin : bin

        logic full;
        logic count_enable;
        logic count_clk;

        assign full         = &count[k];
        assign count_enable = clear || (bump[k] && !full);

        luzbin_clock_gate count_gate (
            .clk       (clk),
            .enable    (count_enable),
            .gated_clk (count_clk)
        );

        always_ff @(posedge count_clk or negedge reset_n)
            if (!reset_n)   count[k] <= '0;
            else if (clear) count[k] <= '0;
            else            count[k] <= count[k] + 1'b1;

    end

    assign count1 = count[1];
    assign count2 = count[2];
    assign count3 = count[3];
    assign count4 = count[4];

endmodule

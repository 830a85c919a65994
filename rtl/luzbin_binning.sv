// ----------------------------------------------------------------------------
// luzbin_binning.sv  per-event energy bin counters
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

    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // ------------------------------------------------------------------------
    // Hit synchroniser
    // ------------------------------------------------------------------------
    // A hit is seen only if it is high across a rising clk edge, so every hit
    // and every gap between events on hit 1 must last one period plus setup
    // and hold (about 11 ns at 100 MHz).

    logic [4:1] hit_meta;
    logic [4:1] hit_sync;

    always_ff @(posedge clk) begin
        hit_meta <= hit;
        hit_sync <= hit_meta;
    end

    // ------------------------------------------------------------------------
    // Event peak
    // ------------------------------------------------------------------------
    // hit1_last is set in reset and the synchroniser has no reset, so a pulse
    // already high when reset is released is skipped rather than counted
    // from its middle.

    logic       hit1_last;
    logic [4:1] seen;
    logic       event_done;

    always_ff @(posedge clk or negedge reset_n)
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
    // The counters saturate at all ones, so an overflowed bin reads full scale
    // instead of wrapping to a small count. clear wins over an event ending
    // in the same cycle.

    logic [4:1][COUNT_BITS-1:0] count;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            count <= '0;
        else if (clear)
            count <= '0;
        else
            for (int k = 1; k <= 4; k++)
                if (bump[k] && count[k] != {COUNT_BITS{1'b1}})
                    count[k] <= count[k] + 1'b1;

    assign count1 = count[1];
    assign count2 = count[2];
    assign count3 = count[3];
    assign count4 = count[4];

endmodule

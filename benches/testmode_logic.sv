// ----------------------------------------------------------------------------
// testmode_logic.sv  sequencer and one channel's counters for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module testmode_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [7:0]  pulses,
    input  logic [15:0] spacing,
    input  logic [15:0] width,
    input  logic [4:1]  hit,
    output logic        inject,
    output logic        busy,
    output logic        done,
    output logic [15:0] count1,
    output logic [15:0] count2,
    output logic [15:0] count3,
    output logic [15:0] count4
);

    logic        clear;
    logic [15:0] channel_count1;
    logic [15:0] channel_count2;
    logic [15:0] channel_count3;
    logic [15:0] channel_count4;

    // ------------------------------------------------------------------------
    // Sequencer at the array's edge
    // ------------------------------------------------------------------------

    luzbin_selftest sequencer (
        .clk            (clk),
        .rst_n          (rst_n),
        .start          (start),
        .pulses         (pulses),
        .spacing        (spacing),
        .width          (width),
        .channel_count1 (channel_count1),
        .channel_count2 (channel_count2),
        .channel_count3 (channel_count3),
        .channel_count4 (channel_count4),
        .inject         (inject),
        .clear          (clear),
        .busy           (busy),
        .done           (done),
        .count1         (count1),
        .count2         (count2),
        .count3         (count3),
        .count4         (count4)
    );

    // ------------------------------------------------------------------------
    // Channel logic
    // ------------------------------------------------------------------------

    luzbin_binning channel (
        .clk    (clk),
        .rst_n  (rst_n),
        .clear  (clear),
        .hit    (hit),
        .count1 (channel_count1),
        .count2 (channel_count2),
        .count3 (channel_count3),
        .count4 (channel_count4)
    );

endmodule

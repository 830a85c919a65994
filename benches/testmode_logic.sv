// ----------------------------------------------------------------------------
// testmode_logic.sv  sequencer and one channel's counters for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module testmode_logic (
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
    output logic [15:0] count4,
    output logic [4:0]  trim1,
    output logic [4:0]  trim2,
    output logic [4:0]  trim3,
    output logic [4:0]  trim4
);

`include "bench_clock.svh"

    logic        clear;
    logic [15:0] channel_count1;
    logic [15:0] channel_count2;
    logic [15:0] channel_count3;
    logic [15:0] channel_count4;

    // ------------------------------------------------------------------------
    // Configuration register
    // ------------------------------------------------------------------------
    // Not loaded by this bench, so the trims stay at code 16 from reset.

    logic cfg_data  = 1'b0;
    logic cfg_shift = 1'b0;
    logic cfg_load  = 1'b0;
    logic cfg_out;
    logic fast;

    // ------------------------------------------------------------------------
    // Sequencer at the array's edge and channel logic
    // ------------------------------------------------------------------------

`include "selftest_channel.svh"

endmodule

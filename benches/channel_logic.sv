// ----------------------------------------------------------------------------
// channel_logic.sv  one channel's logic with its clock, for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module channel_logic (
    input  logic        rst_n,
    input  logic [4:1]  hit,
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

    // ------------------------------------------------------------------------
    // Channel logic
    // ------------------------------------------------------------------------
    // The benches clear by reset alone and do not load the configuration
    // register, so the trims stay at code 16 from reset.

    logic cfg_out;
    logic fast;

    luzbin_channel channel (
        .clk       (clk),
        .rst_n     (rst_n),
        .clear     (1'b0),
        .hit       (hit),
        .cfg_data  (1'b0),
        .cfg_shift (1'b0),
        .cfg_load  (1'b0),
        .count1    (count1),
        .count2    (count2),
        .count3    (count3),
        .count4    (count4),
        .cfg_out   (cfg_out),
        .trim1     (trim1),
        .trim2     (trim2),
        .trim3     (trim3),
        .trim4     (trim4),
        .fast      (fast)
    );

endmodule

// ----------------------------------------------------------------------------
// luzbin_channel.sv  logic of one channel: bin counters and configuration
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module luzbin_channel #(
    parameter int COUNT_BITS = 16
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  clear,
    input  logic [4:1]            hit,
    input  logic                  cfg_data,
    input  logic                  cfg_shift,
    input  logic                  cfg_load,
    output logic [COUNT_BITS-1:0] count1,
    output logic [COUNT_BITS-1:0] count2,
    output logic [COUNT_BITS-1:0] count3,
    output logic [COUNT_BITS-1:0] count4,
    output logic                  cfg_out,
    output logic [4:0]            trim1,
    output logic [4:0]            trim2,
    output logic [4:0]            trim3,
    output logic [4:0]            trim4,
    output logic                  fast
);

    luzbin_binning #(
        .COUNT_BITS (COUNT_BITS)
    ) binning (
        .clk    (clk),
        .rst_n  (rst_n),
        .clear  (clear),
        .hit    (hit),
        .count1 (count1),
        .count2 (count2),
        .count3 (count3),
        .count4 (count4)
    );

    luzbin_config configuration (
        .clk       (clk),
        .rst_n     (rst_n),
        .cfg_data  (cfg_data),
        .cfg_shift (cfg_shift),
        .cfg_load  (cfg_load),
        .cfg_out   (cfg_out),
        .trim1     (trim1),
        .trim2     (trim2),
        .trim3     (trim3),
        .trim4     (trim4),
        .fast      (fast)
    );

endmodule

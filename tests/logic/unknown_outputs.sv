// ----------------------------------------------------------------------------
// unknown_outputs.sv  stand-in logic with 23 unknown output bits
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module luzbin_selftest #(
    parameter int COUNT_BITS   = 16,
    parameter int PULSE_BITS   = 8,
    parameter int SPACING_BITS = 16
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    start,
    input  logic [PULSE_BITS-1:0]   pulses,
    input  logic [SPACING_BITS-1:0] spacing,
    input  logic [SPACING_BITS-1:0] width,
    input  logic [COUNT_BITS-1:0]   channel_count1,
    input  logic [COUNT_BITS-1:0]   channel_count2,
    input  logic [COUNT_BITS-1:0]   channel_count3,
    input  logic [COUNT_BITS-1:0]   channel_count4,
    output logic                    inject,
    output logic                    clear,
    output logic                    busy,
    output logic                    done,
    output logic [COUNT_BITS-1:0]   count1,
    output logic [COUNT_BITS-1:0]   count2,
    output wire  [COUNT_BITS-1:0]   count3,
    output logic [COUNT_BITS-1:0]   count4
);

    // count3 is left undriven
    assign clear  = 1'b0;
    assign count1 = '0;
    assign count2 = 16'd1;
    assign count4 = '0;

    // inject turns x once reset is released. busy and done rise on the first
    // command and hold, as the reset test expects of a sequence.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            inject <= 1'b0;
            busy   <= 1'b0;
            done   <= 1'b0;
        end else begin
            inject <= 1'bx;
            busy   <= busy | start;
            done   <= busy | start;
        end

endmodule

// channel with known counts, bin 2 holding one event, trim2 undriven and
// fast unknown once reset is released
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
    output wire  [4:0]            trim2,
    output logic [4:0]            trim3,
    output logic [4:0]            trim4,
    output logic                  fast
);

    assign count1  = '0;
    assign count2  = 1;
    assign count3  = '0;
    assign count4  = '0;
    assign cfg_out = 1'b0;
    assign trim1   = 5'd16;
    assign trim3   = 5'd16;
    assign trim4   = 5'd16;
    assign fast    = rst_n ? 1'bx : 1'b0;

endmodule

// ----------------------------------------------------------------------------
// luzbin_config.sv  serially loaded trim codes and mode bit
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module luzbin_config (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cfg_data,
    input  logic       cfg_shift,
    input  logic       cfg_load,
    output logic       cfg_out,
    output logic [4:0] trim1,
    output logic [4:0] trim2,
    output logic [4:0] trim3,
    output logic [4:0] trim4,
    output logic       fast
);

    // ------------------------------------------------------------------------
    // Frame
    // ------------------------------------------------------------------------
    // Shifted in most significant bit first: fast, then trim4[4] down to
    // trim1[0]. Code 16 is no trim.

    localparam int                    FRAME_BITS  = 21;
    localparam logic [4:0]            NO_TRIM     = 5'd16;
    localparam logic [FRAME_BITS-1:0] RESET_FRAME =
        {1'b0, NO_TRIM, NO_TRIM, NO_TRIM, NO_TRIM};

    // ------------------------------------------------------------------------
    // Clock gates
    // ------------------------------------------------------------------------
    // The shift and held registers each have their own gate, so they are
    // clocked only while the tester shifts or loads and need no hold muxes.
    // With the clocks stopped, the release of rst_n cannot meet a clock
    // edge, so rst_n is used as it comes, as long as the tester holds
    // cfg_shift and cfg_load low across it.

    logic shift_clk;
    logic load_clk;

    luzbin_clock_gate shift_gate (
        .clk       (clk),
        .enable    (cfg_shift),
        .gated_clk (shift_clk)
    );

    luzbin_clock_gate load_gate (
        .clk       (clk),
        .enable    (cfg_load),
        .gated_clk (load_clk)
    );

    // ------------------------------------------------------------------------
    // Shift and held registers
    // ------------------------------------------------------------------------
    // A load takes the shift register as it was before the same edge. The
    // shift register keeps the loaded frame, so the next frame shifted in
    // pushes it out on cfg_out for read-back.

    logic [FRAME_BITS-1:0] shifted;
    logic [FRAME_BITS-1:0] held;

    always_ff @(posedge shift_clk or negedge rst_n)
        if (!rst_n) shifted <= RESET_FRAME;
        else        shifted <= {shifted[FRAME_BITS-2:0], cfg_data};

    always_ff @(posedge load_clk or negedge rst_n)
        if (!rst_n) held <= RESET_FRAME;
        else        held <= shifted;

    assign cfg_out = shifted[FRAME_BITS-1];

    assign {fast, trim4, trim3, trim2, trim1} = held;

endmodule

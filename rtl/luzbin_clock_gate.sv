// ----------------------------------------------------------------------------
// luzbin_clock_gate.sv  latch-based clock gate
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module luzbin_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS

    // The flow's synthesis defines SYNTHESIS, so the gate is the kit's own
    // integrated cell, which the timer checks as a clock gate.
    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );

`else

    // simulation model of the cell
    logic enable_held;

    always_latch
        if (!clk) enable_held = enable;

    assign gated_clk = clk & enable_held;

`endif

endmodule

// ----------------------------------------------------------------------------
// scurve_harness.sv  self-test sequencer driven step by step
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module scurve_harness #(
    parameter int STEPS    = 1,
    parameter int PULSES   = 16,
    parameter int SPACING  = 100,
    parameter int WIDTH    = 30,
    parameter int FIRST    = 100,
    parameter int PERIOD   = 2000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:1] hit,
    output logic       inject
);

    logic        start;
    logic        done;
    logic        done_last;
    logic        clear;
    logic [15:0] count1, count2, count3, count4;
    logic [15:0] channel1, channel2, channel3, channel4;
    int          cycle;
    int          step;

    // ------------------------------------------------------------------ channel and array edge
    luzbin_binning channel (
        .clk    (clk),
        .rst_n  (rst_n),
        .clear  (clear),
        .hit    (hit),
        .count1 (channel1),
        .count2 (channel2),
        .count3 (channel3),
        .count4 (channel4)
    );

    luzbin_selftest sequencer (
        .clk            (clk),
        .rst_n          (rst_n),
        .start          (start),
        .pulses         (8'(PULSES)),
        .spacing        (16'(SPACING)),
        .width          (16'(WIDTH)),
        .channel_count1 (channel1),
        .channel_count2 (channel2),
        .channel_count3 (channel3),
        .channel_count4 (channel4),
        .inject         (inject),
        .clear          (clear),
        .busy           (),
        .done           (done),
        .count1         (count1),
        .count2         (count2),
        .count3         (count3),
        .count4         (count4)
    );

    // ------------------------------------------------------------------ start commands
    // One start every PERIOD cycles, so the bench can move test_lo between
    // sequences at times it knows.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cycle <= 0;
            start <= 1'b0;
        end else begin
            cycle <= cycle + 1;
            start <= cycle >= FIRST && cycle < FIRST + STEPS * PERIOD
                     && (cycle - FIRST) % PERIOD < 4;
        end

    // ------------------------------------------------------------------ counts
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            done_last <= 1'b0;
            step      <= 0;
        end else begin
            done_last <= done;
            if (done && !done_last) begin
                $display("scurve_step %0d %0d %0d %0d %0d", step, count1, count2, count3, count4);
                step <= step + 1;
            end
        end

endmodule

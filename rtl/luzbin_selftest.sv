// ----------------------------------------------------------------------------
// luzbin_selftest.sv  charge-injection self-test sequencer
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
    output logic [COUNT_BITS-1:0]   count3,
    output logic [COUNT_BITS-1:0]   count4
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
    // Start synchroniser and edge
    // ------------------------------------------------------------------------
    // All three stages are set in reset, so a start held high through reset
    // is not taken as a command. start must be seen low, then high.

    logic start_meta;
    logic start_sync;
    logic start_last;
    logic start_edge;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            start_meta <= 1'b1;
            start_sync <= 1'b1;
            start_last <= 1'b1;
        end else begin
            start_meta <= start;
            start_sync <= start_meta;
            start_last <= start_sync;
        end

    assign start_edge = start_sync && !start_last;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    // A sequence is pulses periods of spacing cycles, each opening with a
    // strobe, so the last strobe's event is binned within its own period
    // before done. The counters are cleared as the first strobe rises. With
    // pulses at 0 a start only reads the counts.
    //
    // The period and the strobe count down from spacing and width, so every
    // decision compares a count with a small constant. A 16-bit comparison
    // of the count with both settings missed setup at the slow corner.

    logic                    launch;
    logic                    period_end;
    logic                    finish;
    logic                    load;
    logic [SPACING_BITS-1:0] period_left;
    logic [SPACING_BITS-1:0] strobe_left;
    logic [PULSE_BITS-1:0]   remaining;
    logic [SPACING_BITS-1:0] spacing_held;
    logic [SPACING_BITS-1:0] width_held;
    logic                    strobe_enable;

    logic                    busy_next;
    logic                    done_next;
    logic                    inject_next;
    logic [SPACING_BITS-1:0] period_left_next;
    logic [SPACING_BITS-1:0] strobe_left_next;
    logic [PULSE_BITS-1:0]   remaining_next;
    logic [SPACING_BITS-1:0] spacing_next;
    logic [SPACING_BITS-1:0] width_next;
    logic                    strobe_enable_next;

    // spacing 0 ends every cycle, as spacing 1 does
    assign launch     = start_edge && !busy;
    assign period_end = period_left <= 1;
    assign finish     = busy && period_end && remaining <= 1;
    assign load       = finish || (launch && pulses == '0);

    always_comb begin
        busy_next          = busy;
        done_next          = done;
        inject_next        = 1'b0;
        period_left_next   = period_left;
        strobe_left_next   = strobe_left;
        remaining_next     = remaining;
        spacing_next       = spacing_held;
        width_next         = width_held;
        strobe_enable_next = strobe_enable;

        // new sequence
        if (launch) begin
            busy_next          = pulses != '0;
            done_next          = pulses == '0;
            inject_next        = pulses != '0 && width != '0 && spacing > 1;
            period_left_next   = spacing;
            strobe_left_next   = width;
            remaining_next     = pulses;
            spacing_next       = spacing;
            width_next         = width;
            strobe_enable_next = width != '0 && spacing > 1;

        // within a period, where a strobe can only fall
        end else if (busy && !period_end) begin
            inject_next      = inject && strobe_left > 1 && period_left > 2;
            period_left_next = period_left - 1'b1;
            if (inject)
                strobe_left_next = strobe_left - 1'b1;

        // end of the sequence
        end else if (finish) begin
            busy_next      = 1'b0;
            done_next      = 1'b1;
            remaining_next = '0;

        // next period
        end else if (busy) begin
            inject_next      = strobe_enable;
            period_left_next = spacing_held;
            strobe_left_next = width_held;
            remaining_next   = remaining - 1'b1;
        end
    end

    // inject and clear come straight from flops, because a glitch on either
    // reaches every channel
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            busy          <= 1'b0;
            done          <= 1'b0;
            inject        <= 1'b0;
            clear         <= 1'b0;
            period_left   <= '0;
            strobe_left   <= '0;
            remaining     <= '0;
            spacing_held  <= '0;
            width_held    <= '0;
            strobe_enable <= 1'b0;
        end else begin
            busy          <= busy_next;
            done          <= done_next;
            inject        <= inject_next;
            clear         <= launch && pulses != '0;
            period_left   <= period_left_next;
            strobe_left   <= strobe_left_next;
            remaining     <= remaining_next;
            spacing_held  <= spacing_next;
            width_held    <= width_next;
            strobe_enable <= strobe_enable_next;
        end

    // ------------------------------------------------------------------------
    // Count read
    // ------------------------------------------------------------------------
    // The channel's counts are taken as done rises and held until the next
    // sequence ends. The holding registers are clocked only then.

    logic load_clk;

    luzbin_clock_gate load_gate (
        .clk       (clk),
        .enable    (load),
        .gated_clk (load_clk)
    );

    always_ff @(posedge load_clk or negedge reset_n)
        if (!reset_n) begin
            count1 <= '0;
            count2 <= '0;
            count3 <= '0;
            count4 <= '0;
        end else begin
            count1 <= channel_count1;
            count2 <= channel_count2;
            count3 <= channel_count3;
            count4 <= channel_count4;
        end

endmodule

// ----------------------------------------------------------------------------
// binning_tb.sv  self-checking testbench for luzbin_binning
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module binning_tb;

    // ------------------------------------------------------------------------
    // Clock, reset and hits
    // ------------------------------------------------------------------------

    localparam real CLK_PERIOD = 10.0;
    localparam int  SMALL_BITS = 2;
    localparam int  SMALL_FULL = (1 << SMALL_BITS) - 1;

    logic                  clk   = 1'b0;
    logic                  rst_n = 1'b0;
    logic                  clear = 1'b0;
    logic [4:1]            hit   = 4'b0000;
    logic [15:0]           count1, count2, count3, count4;
    logic [SMALL_BITS-1:0] small1, small2, small3, small4;

    always #(CLK_PERIOD / 2) clk = ~clk;

    luzbin_binning dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .clear  (clear),
        .hit    (hit),
        .count1 (count1),
        .count2 (count2),
        .count3 (count3),
        .count4 (count4)
    );

    // narrow copy for saturation
    luzbin_binning #(.COUNT_BITS(SMALL_BITS)) dut_small (
        .clk    (clk),
        .rst_n  (rst_n),
        .clear  (clear),
        .hit    (hit),
        .count1 (small1),
        .count2 (small2),
        .count3 (small3),
        .count4 (small4)
    );

    // ------------------------------------------------------------------------
    // Scoreboard
    // ------------------------------------------------------------------------

    int expected [1:4];

`include "checks.svh"

    task automatic check_bins(input string what);
        logic [15:0] count [1:4];

        count[1] = count1;
        count[2] = count2;
        count[3] = count3;
        count[4] = count4;
        check(!$isunknown({count1, count2, count3, count4}),
              $sformatf("%s: unknown counter bits", what));
        for (int k = 1; k <= 4; k++)
            check(count[k] === expected[k],
                  $sformatf("%s: bin %0d holds %0d, expected %0d",
                            what, k, count[k], expected[k]));
    endtask

    // ------------------------------------------------------------------------
    // Gated clocks
    // ------------------------------------------------------------------------
    // Between two calls of check_gating each counter's clock must have pulsed
    // once per count it gained, and the capture clock within the bound given.

    int          count_clocks [1:4] = '{0, 0, 0, 0};
    int          capture_clocks     = 0;
    logic [15:0] last_count   [1:4];

    always @(posedge dut.bin[1].count_clk) count_clocks[1]++;
    always @(posedge dut.bin[2].count_clk) count_clocks[2]++;
    always @(posedge dut.bin[3].count_clk) count_clocks[3]++;
    always @(posedge dut.bin[4].count_clk) count_clocks[4]++;
    always @(posedge dut.capture_clk)      capture_clocks++;

    task automatic restart_gating();
        last_count[1] = count1;
        last_count[2] = count2;
        last_count[3] = count3;
        last_count[4] = count4;
        for (int k = 1; k <= 4; k++)
            count_clocks[k] = 0;
        capture_clocks = 0;
    endtask

    task automatic check_gating(input string what, input int capture_limit);
        logic [15:0] count [1:4];

        count[1] = count1;
        count[2] = count2;
        count[3] = count3;
        count[4] = count4;
        for (int k = 1; k <= 4; k++)
            check(count_clocks[k] == count[k] - last_count[k],
                  $sformatf("%s: bin %0d clocked %0d times for %0d counts",
                            what, k, count_clocks[k], count[k] - last_count[k]));
        check(capture_clocks <= capture_limit,
              $sformatf("%s: capture clock ran %0d cycles, at most %0d expected",
                        what, capture_clocks, capture_limit));
        restart_gating();
    endtask

    // unknowns after reset
    // Icarus 13 misreports $isunknown on some mixed-width concatenations, so
    // the two counter sets are tested apart.
    bit unknown_seen = 1'b0;

    always @(negedge clk)
        if ($realtime > 2.0 * CLK_PERIOD &&
            ($isunknown({count1, count2, count3, count4}) ||
             $isunknown({small1, small2, small3, small4})))
            unknown_seen = 1'b1;

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------
    // A clean pulse raises hit 1 to hit level 1 ns apart and drops them in the
    // reverse order. Hit 1 is high for width, and every hit above it 2 ns less
    // than the one below.

    task automatic pulse(input int level, input real width);
        for (int k = 1; k <= level; k++) begin
            hit[k] = 1'b1;
            if (k < level) #1.0;
        end
        #(width - 2.0 * (level - 1));
        for (int k = level; k >= 1; k--) begin
            hit[k] = 1'b0;
            if (k > 1) #1.0;
        end
    endtask

    task automatic count_event(input int level, input real width);
        pulse(level, width);
        expected[level]++;
    endtask

    task automatic settle();
        #(5.0 * CLK_PERIOD);
    endtask

    // watchdog
    initial begin
        #200_000.0;
        $fatal(1, "binning testbench did not finish");
    end

    // ------------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------------

    int  level;
    real width;
    real gap;
    integer seed = 20261224;
    int  level_list [10] = '{3, 1, 4, 2, 4, 1, 1, 3, 2, 4};

    initial begin
        for (int k = 1; k <= 4; k++)
            expected[k] = 0;

        // hits during reset
        #23.3;
        for (int k = 1; k <= 4; k++) begin
            pulse(k, 40.0);
            #27.1;
        end
        check_bins("hits while in reset");

        // pulse in flight at reset release
        hit[1] = 1'b1;
        #2.0;
        hit[2] = 1'b1;
        #10.4;
        rst_n = 1'b1;
        #30.0;
        hit[3] = 1'b1;
        #20.0;
        hit[3] = 1'b0;
        #10.0;
        hit[2] = 1'b0;
        #2.0;
        hit[1] = 1'b0;
        settle();
        check_bins("pulse across reset release");

        // one clean event per level
        for (int k = 1; k <= 4; k++) begin
            #13.7;
            count_event(k, 30.0);
            settle();
            check_bins($sformatf("clean level %0d", k));
        end

        // pile-up on hit 2
        restart_gating();
        #7.9;
        hit[1] = 1'b1;
        #3.0;
        hit[2] = 1'b1;
        #15.0;
        hit[2] = 1'b0;
        #12.0;
        hit[2] = 1'b1;
        #15.0;
        hit[2] = 1'b0;
        #4.0;
        hit[1] = 1'b0;
        expected[2]++;
        settle();
        check_bins("pile-up on hit 2");
        check_gating("pile-up on hit 2", 8);

        // rising peak, one hit after another
        #9.4;
        hit[1] = 1'b1;
        #6.0;
        hit[2] = 1'b1;
        #20.0;
        hit[2] = 1'b0;
        #15.0;
        hit[2] = 1'b1;
        #1.0;
        hit[3] = 1'b1;
        #20.0;
        hit[3] = 1'b0;
        #1.0;
        hit[2] = 1'b0;
        #12.0;
        for (int k = 2; k <= 4; k++) begin
            hit[k] = 1'b1;
            #1.0;
        end
        #15.0;
        hit[4:2] = 3'b000;
        #8.0;
        hit[1] = 1'b0;
        expected[4]++;
        settle();
        check_bins("rising peak");
        check_gating("rising peak", 13);

        // short hit 4 inside hit 1, swept over the clock phase
        for (int phase = 0; phase < 10; phase++) begin
            #(20.0 + 1.07 * phase);
            hit[1] = 1'b1;
            #4.0;
            hit[4] = 1'b1;
            #14.0;
            hit[4] = 1'b0;
            #6.0;
            hit[1] = 1'b0;
            expected[4]++;
        end
        settle();
        check_bins("hit 4 inside hit 1");
        check_gating("hit 4 inside hit 1", 10 * 6);

        // shortest level 4 and level 1 events, swept over the clock phase
        for (int phase = 0; phase < 10; phase++) begin
            #(15.0 + 1.03 * phase);
            count_event(4, 20.0);
            #(15.0 + 0.51 * phase);
            pulse(1, 12.0);
            expected[1]++;
        end
        settle();
        check_bins("shortest events");
        check_gating("shortest events", 10 * 8);

        // back-to-back events 15 ns apart
        foreach (level_list[index]) begin
            #15.0;
            count_event(level_list[index], 25.0);
        end
        settle();
        check_bins("back-to-back events");
        check_gating("back-to-back events", 10 * 5);

        // no clock reaches the capture stage or a counter while idle
        #(40.0 * CLK_PERIOD);
        check_gating("idle", 0);

        // random event stream, seeded
        for (int index = 0; index < 400; index++) begin
            level = 1 + {$random(seed)} % 4;
            width = 20 + {$random(seed)} % 41 + ({$random(seed)} % 100) / 100.0;
            gap   = 15 + {$random(seed)} % 66 + ({$random(seed)} % 100) / 100.0;
            #gap;
            count_event(level, width);
        end
        settle();
        check_bins("random events");
        check_gating("random events", 400 * 7);

        // saturation
        check(small1 === SMALL_FULL, "narrow bin 1 saturated");
        check(small2 === SMALL_FULL, "narrow bin 2 saturated");
        check(small3 === SMALL_FULL, "narrow bin 3 saturated");
        check(small4 === SMALL_FULL, "narrow bin 4 saturated");

        // synchronous clear
        @(negedge clk);
        restart_gating();
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;
        for (int k = 1; k <= 4; k++)
            expected[k] = 0;
        check_bins("clear");
        check(small1 === 0 && small4 === 0, "narrow bins cleared");
        for (int k = 1; k <= 4; k++)
            check(count_clocks[k] == 1,
                  $sformatf("clear: bin %0d clocked %0d times", k, count_clocks[k]));
        restart_gating();
        #17.0;
        count_event(2, 30.0);
        settle();
        check_bins("event after clear");

        // reset again with hits toggling
        #3.3;
        rst_n = 1'b0;
        #0.1;
        for (int k = 1; k <= 4; k++)
            expected[k] = 0;
        check_bins("reset asserted");
        for (int k = 4; k >= 1; k--) begin
            pulse(k, 30.0);
            #21.0;
        end
        #6.6;
        rst_n = 1'b1;
        settle();
        check_bins("second reset released");

        // results
        check(!unknown_seen, "unknown counter bits after reset");
        $display("binning: %0d checks, %0d failures", passed + failed, failed);
        if (failed > 0)
            $fatal(1, "binning checks failed");
        $finish(0);
    end

endmodule

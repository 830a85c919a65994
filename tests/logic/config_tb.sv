// ----------------------------------------------------------------------------
// config_tb.sv  self-checking testbench of the configuration register
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module config_tb;

    // ------------------------------------------------------------------------
    // Clock, idle sequencer and channel logic
    // ------------------------------------------------------------------------

    localparam real         CLK_PERIOD  = 10.0;
    localparam int          FRAME_BITS  = 21;
    localparam logic [20:0] RESET_FRAME = 21'b0_10000_10000_10000_10000;

    logic        clk       = 1'b0;
    logic        rst_n;
    logic        start     = 1'b0;
    logic [7:0]  pulses    = '0;
    logic [15:0] spacing   = '0;
    logic [15:0] width     = '0;
    logic [4:1]  hit       = 4'b0000;
    logic        inject;
    logic        busy;
    logic        done;
    logic        clear;
    logic [15:0] count1, count2, count3, count4;
    logic [15:0] channel_count1, channel_count2, channel_count3, channel_count4;
    logic        cfg_data  = 1'b0;
    logic        cfg_shift = 1'b0;
    logic        cfg_load  = 1'b0;
    logic        cfg_out;
    logic [4:0]  trim1, trim2, trim3, trim4;
    logic        fast;

    always #(CLK_PERIOD / 2) clk = ~clk;

`include "selftest_channel.svh"

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

`include "checks.svh"

    function automatic logic [4:0] trim_of(input int comparator);
        case (comparator)
            1:       return trim1;
            2:       return trim2;
            3:       return trim3;
            default: return trim4;
        endcase
    endfunction

    // Each field is taken from the frame by its bit positions, so that the
    // check does not share the register's own concatenation.
    task automatic check_outputs(input logic [20:0] frame, input string what);
        check(fast === frame[20],
              $sformatf("%s: fast is %b, expected %b", what, fast, frame[20]));
        for (int comparator = 1; comparator <= 4; comparator++)
            check(trim_of(comparator) === frame[5 * (comparator - 1) +: 5],
                  $sformatf("%s: trim%0d is %b, expected %b", what, comparator,
                            trim_of(comparator), frame[5 * (comparator - 1) +: 5]));
    endtask

    task automatic check_counts(input string what, input int expected1,
                                input int expected2, input int expected3,
                                input int expected4);
        int          expected [1:4] = '{expected1, expected2, expected3, expected4};
        logic [15:0] counts   [1:4] = '{channel_count1, channel_count2, channel_count3,
                                        channel_count4};

        for (int bin = 1; bin <= 4; bin++)
            check(counts[bin] === 16'(expected[bin]),
                  $sformatf("%s: bin %0d holds %0d, expected %0d", what, bin,
                            counts[bin], expected[bin]));
    endtask

    // ------------------------------------------------------------------------
    // Register clocks
    // ------------------------------------------------------------------------

    int shift_clocks = 0;
    int load_clocks  = 0;

    always @(posedge channel.configuration.shift_clk) shift_clocks++;
    always @(posedge channel.configuration.load_clk)  load_clocks++;

    // ------------------------------------------------------------------------
    // Tester
    // ------------------------------------------------------------------------
    // Inputs move on falling clk edges. cfg_out is read before the rising
    // edge that shifts the next bit in, so a whole frame shifted in reads
    // the previous one out, most significant bit first.

    task automatic shift_frame(input logic [20:0] frame, output logic [20:0] read_back);
        cfg_shift = 1'b1;
        for (int index = FRAME_BITS - 1; index >= 0; index--) begin
            cfg_data         = frame[index];
            read_back[index] = cfg_out;
            @(negedge clk);
        end
        cfg_shift = 1'b0;
        cfg_data  = 1'b0;
    endtask

    task automatic load();
        cfg_load = 1'b1;
        @(negedge clk);
        cfg_load = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Hit train
    // ------------------------------------------------------------------------
    // Events of level 1 to 4 at drifting phases to the clock, each event and
    // each gap at least three periods long, scored by their level.

    int scored [1:4] = '{0, 0, 0, 0};

    task automatic hit_train(input int events, input int seed_start);
        int          seed = seed_start;
        int          level;
        logic [4:1]  pattern;

        for (int event_index = 0; event_index < events; event_index++) begin
            level   = 1 + {$random(seed)} % 4;
            pattern = 4'b1111 >> (4 - level);
            #(30.0 + ({$random(seed)} % 200) / 10.0);
            hit = pattern;
            #(30.0 + ({$random(seed)} % 300) / 10.0);
            hit = 4'b0000;
            scored[level]++;
        end
        #40.0;
    endtask

    // watchdog
    initial begin
        #1_000_000.0;
        $fatal(1, "configuration testbench did not finish");
    end

    // ------------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------------

    logic [20:0] frame;
    logic [20:0] previous;
    logic [20:0] read_back;
    int          shifts_before;
    int          loads_before;
    int          seed = 7;

    initial begin

        // reset values while in reset and after the release
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        check_outputs(RESET_FRAME, "in reset");
        check(cfg_out === 1'b0, "in reset: cfg_out not low");
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        check_outputs(RESET_FRAME, "after reset");
        check(cfg_out === 1'b0, "after reset: cfg_out not low");

        // no register clock while idle, whatever cfg_data does
        repeat (10) begin
            cfg_data = ~cfg_data;
            @(negedge clk);
        end
        cfg_data = 1'b0;
        check(shift_clocks == 0 && load_clocks == 0,
              $sformatf("idle register clocked %0d and %0d times",
                        shift_clocks, load_clocks));

        // the first frame reads the reset frame back, and the outputs keep
        // their codes until the load
        frame = 21'b1_00111_11000_01010_10101;
        shift_frame(frame, read_back);
        check(read_back === RESET_FRAME,
              $sformatf("read-back after reset is %b, expected %b", read_back, RESET_FRAME));
        check(shift_clocks == FRAME_BITS && load_clocks == 0,
              $sformatf("a frame took %0d shift and %0d load clocks",
                        shift_clocks, load_clocks));
        check_outputs(RESET_FRAME, "shifted, not loaded");
        load();
        check(load_clocks == 1, $sformatf("a load took %0d load clocks", load_clocks));
        check_outputs(frame, "first load");

        // every bit alone, set and then cleared, each frame read back by the
        // next one
        previous = frame;
        for (int index = 0; index < 2 * FRAME_BITS; index++) begin
            frame = 21'b1 << (index % FRAME_BITS);
            if (index >= FRAME_BITS)
                frame = ~frame;
            shift_frame(frame, read_back);
            check(read_back === previous,
                  $sformatf("read-back is %b, expected %b", read_back, previous));
            check_outputs(previous, $sformatf("frame %b shifted, not loaded", frame));
            load();
            check_outputs(frame, $sformatf("frame %b loaded", frame));
            previous = frame;
        end

        // a load alone takes the shift register again, and a frame shifted
        // without a load leaves the codes alone
        frame = 21'h0a_b3c4;
        shift_frame(frame, read_back);
        repeat (4) @(negedge clk);
        check_outputs(previous, "shifted and held without a load");
        load();
        load();
        check_outputs(frame, "loaded twice");
        previous = frame;

        // a load in the last shift cycle takes the frame before that edge
        frame = 21'h15_6e21;
        cfg_shift = 1'b1;
        for (int index = FRAME_BITS - 1; index >= 0; index--) begin
            cfg_data = frame[index];
            if (index == 0)
                cfg_load = 1'b1;
            @(negedge clk);
        end
        cfg_shift = 1'b0;
        cfg_load  = 1'b0;
        check_outputs({previous[0], frame[20:1]}, "load with the last shift");
        load();
        check_outputs(frame, "load after the last shift");
        previous = frame;

        // loads while the channel counts events
        check_counts("before the hit train", 0, 0, 0, 0);
        fork
            hit_train(60, 11);
            begin
                repeat (3) begin
                    frame = {$random(seed)};
                    shift_frame(frame, read_back);
                    check(read_back === previous,
                          $sformatf("read-back while counting is %b, expected %b",
                                    read_back, previous));
                    repeat ({$random(seed)} % 7) @(negedge clk);
                    load();
                    check_outputs(frame, "loaded while counting");
                    previous = frame;
                    repeat (13) @(negedge clk);
                end
            end
        join
        repeat (5) @(negedge clk);
        check_counts("hits during loads", scored[1], scored[2], scored[3], scored[4]);
        check_outputs(previous, "after the hit train");

        // counts held while the register loads with no hit
        shifts_before = shift_clocks;
        loads_before  = load_clocks;
        frame = 21'h1c_0217;
        shift_frame(frame, read_back);
        load();
        check_counts("loads with no hit", scored[1], scored[2], scored[3], scored[4]);
        check_outputs(frame, "loaded with no hit");
        check(shift_clocks - shifts_before == FRAME_BITS && load_clocks - loads_before == 1,
              "register clocks of one frame and load");
        previous = frame;

        // a reset in the middle of a frame returns every code to 16 at once
        cfg_shift = 1'b1;
        repeat (9) begin
            cfg_data = ~cfg_data;
            @(negedge clk);
        end
        #1.3;
        rst_n = 1'b0;
        #0.1;
        check_outputs(RESET_FRAME, "at once in a reset during a frame");
        check(cfg_out === 1'b0, "reset during a frame: cfg_out not low");
        @(negedge clk);
        cfg_shift = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_counts("after a reset during a frame", 0, 0, 0, 0);
        frame = 21'h07_d5a9;
        shift_frame(frame, read_back);
        check(read_back === RESET_FRAME,
              $sformatf("read-back after a reset during a frame is %b", read_back));
        check_outputs(RESET_FRAME, "shifted after a reset during a frame");
        load();
        check_outputs(frame, "loaded after a reset during a frame");

        // results
        $display("failures = %0d", failed);
        $display("checks = %0d", passed + failed);
        $finish(0);
    end

endmodule

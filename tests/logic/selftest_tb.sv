// ----------------------------------------------------------------------------
// selftest_tb.sv  self-checking testbench of the sequencer and a channel
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module selftest_tb;

    // ------------------------------------------------------------------------
    // Clock, sequencer, channel logic and chain model
    // ------------------------------------------------------------------------
    // count1 to count4 are the sequencer's held counts, channel_count1 to
    // channel_count4 the channel's own counters.

    localparam real CLK_PERIOD = 10.0;

    logic        clk     = 1'b0;
    logic        rst_n   = 1'b0;
    logic        start   = 1'b0;
    logic [7:0]  pulses  = '0;
    logic [15:0] spacing = '0;
    logic [15:0] width   = '0;
    logic [4:1]  hit;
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
    real         test_charge_fc = 0.0;

    always #(CLK_PERIOD / 2) clk = ~clk;

`include "selftest_channel.svh"

    chain_model model (
        .inject         (inject),
        .test_charge_fc (test_charge_fc),
        .hit            (hit)
    );

    // second copy of the chain, driven by the bench alone
    logic       probe_inject = 1'b0;
    real        probe_charge_fc = 15.0;
    logic [4:1] probe_hit;

    chain_model probe (
        .inject         (probe_inject),
        .test_charge_fc (probe_charge_fc),
        .hit            (probe_hit)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

`include "checks.svh"

    function automatic int count_of(input int bin);
        case (bin)
            1:       return count1;
            2:       return count2;
            3:       return count3;
            default: return count4;
        endcase
    endfunction

    function automatic int live_of(input int bin);
        case (bin)
            1:       return channel_count1;
            2:       return channel_count2;
            3:       return channel_count3;
            default: return channel_count4;
        endcase
    endfunction

    function automatic bit near(input real value, input real target,
                                input real tolerance);
        return value > target - tolerance && value < target + tolerance;
    endfunction

    // ------------------------------------------------------------------------
    // Scoreboard from the model's hits
    // ------------------------------------------------------------------------
    // An event opens when hit 1 rises and is scored in the highest hit seen
    // by the time hit 1 falls.

    int scored [1:4] = '{0, 0, 0, 0};
    int event_level  = 0;

    always @(hit) begin
        if (hit[1] === 1'b1)
            for (int k = 1; k <= 4; k++)
                if (hit[k] === 1'b1 && event_level < k)
                    event_level = k;
        if (hit[1] === 1'b0 && event_level > 0) begin
            scored[event_level]++;
            event_level = 0;
        end
    end

    // ------------------------------------------------------------------------
    // Expected bin from the charges
    // ------------------------------------------------------------------------

    function automatic real shape(input real since_ns);
        real ratio = since_ns / model.SHAPING_TIME_NS;

        return ratio > 0.0 ? ratio * $exp(1.0 - ratio) : 0.0;
    endfunction

    function automatic int bin_of(input real depth_mv);
        if (depth_mv > model.DEPTH4_MV) return 4;
        if (depth_mv > model.DEPTH3_MV) return 3;
        if (depth_mv > model.DEPTH2_MV) return 2;
        if (depth_mv > model.DEPTH1_MV) return 1;
        return 0;
    endfunction

    // peak of two piled pulses, scanned in 0.1 ns steps over 1 us
    function automatic real piled_peak_mv(input real first_mv,
                                          input real second_mv,
                                          input real delay_ns);
        real peak = 0.0;
        real value;

        for (int step = 0; step < 10_000; step++) begin
            value = first_mv * shape(0.1 * step) +
                    second_mv * shape(0.1 * step - delay_ns);
            if (value > peak)
                peak = value;
        end
        return peak;
    endfunction

    // ------------------------------------------------------------------------
    // Edge monitors
    // ------------------------------------------------------------------------

    real rise_ns      [$];
    real fall_ns      [$];
    real busy_rise_ns [$];
    real busy_fall_ns [$];
    real done_rise_ns [$];
    real done_fall_ns [$];
    real clear_rise_ns [$];

    always @(posedge inject) rise_ns.push_back($realtime);
    always @(negedge inject) fall_ns.push_back($realtime);
    always @(posedge busy)   busy_rise_ns.push_back($realtime);
    always @(negedge busy)   busy_fall_ns.push_back($realtime);
    always @(posedge done)   done_rise_ns.push_back($realtime);
    always @(negedge done)   done_fall_ns.push_back($realtime);
    always @(posedge clear)  clear_rise_ns.push_back($realtime);

    task automatic forget_edges();
        rise_ns.delete();
        fall_ns.delete();
        busy_rise_ns.delete();
        busy_fall_ns.delete();
        done_rise_ns.delete();
        done_fall_ns.delete();
        clear_rise_ns.delete();
    endtask

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------
    // start is raised on a falling clk edge and held for three cycles. The
    // sequence launches on the third rising edge after start rises, and the
    // inputs are scrambled afterwards to show that the sequencer holds them.

    real launch_ns;

    task automatic launch(input int count, input int period, input int high,
                          input real charge_fc);
        @(negedge clk);
        pulses         = count;
        spacing        = period;
        width          = high;
        test_charge_fc = charge_fc;
        forget_edges();
        for (int k = 1; k <= 4; k++)
            scored[k] = 0;
        start = 1'b1;
        repeat (3) @(posedge clk);
        launch_ns = $realtime;
        @(negedge clk);
        start   = 1'b0;
        pulses  = 8'ha5;
        spacing = 16'd3;
        width   = 16'd1;
    endtask

    // until done is due, and 500 ns more for the last event
    task automatic wait_sequence(input int count, input int period);
        int cycles = count * (period > 1 ? period : 1);

        while ($realtime < launch_ns + cycles * CLK_PERIOD + 500.0)
            @(posedge clk);
    endtask

    task automatic check_timing(input string what, input int count,
                                input int period, input int high);
        int  cycles    = period > 1 ? period : 1;
        int  strobes   = high > 0 && period > 1 ? count : 0;
        int  length    = high < period - 1 ? high : period - 1;
        real done_ns   = launch_ns + count * cycles * CLK_PERIOD;
        int  misplaced = 0;
        int  misshaped = 0;

        check(rise_ns.size() == strobes && fall_ns.size() == strobes,
              $sformatf("%s: %0d strobes rose and %0d fell, expected %0d",
                        what, rise_ns.size(), fall_ns.size(), strobes));
        foreach (rise_ns[index])
            if (!near(rise_ns[index], launch_ns + index * period * CLK_PERIOD, 0.01))
                misplaced++;
        check(misplaced == 0,
              $sformatf("%s: %0d strobes off their spacing", what, misplaced));
        foreach (fall_ns[index])
            if (index >= rise_ns.size() ||
                !near(fall_ns[index] - rise_ns[index], length * CLK_PERIOD, 0.01))
                misshaped++;
        check(misshaped == 0,
              $sformatf("%s: %0d strobes not %0d cycles wide", what, misshaped, length));

        if (count > 0) begin
            check(busy_rise_ns.size() == 1 && busy_fall_ns.size() == 1 &&
                  near(busy_rise_ns[0], launch_ns, 0.01) &&
                  near(busy_fall_ns[0], done_ns, 0.01),
                  $sformatf("%s: busy not high from %0.1f to %0.1f ns",
                            what, launch_ns, done_ns));
            check(done_rise_ns.size() == 1 && near(done_rise_ns[0], done_ns, 0.01),
                  $sformatf("%s: done did not rise once at %0.1f ns", what, done_ns));
            check(clear_rise_ns.size() == 1 && near(clear_rise_ns[0], launch_ns, 0.01),
                  $sformatf("%s: clear did not rise once, with the first strobe", what));
        end else begin
            check(busy_rise_ns.size() == 0, $sformatf("%s: busy rose", what));
            check(done_fall_ns.size() == 0, $sformatf("%s: done fell", what));
            check(clear_rise_ns.size() == 0, $sformatf("%s: the counters were cleared", what));
        end
        check(done === 1'b1 && busy === 1'b0 && inject === 1'b0,
              $sformatf("%s: not done and idle at the end", what));
    endtask

    // the channel's counters against the charges and the model's hits
    task automatic check_counts(input string what, input int expected1,
                                input int expected2, input int expected3,
                                input int expected4);
        int expected [1:4] = '{expected1, expected2, expected3, expected4};

        for (int k = 1; k <= 4; k++) begin
            check(live_of(k) === expected[k],
                  $sformatf("%s: bin %0d holds %0d, expected %0d from the charges",
                            what, k, live_of(k), expected[k]));
            check(live_of(k) === scored[k],
                  $sformatf("%s: bin %0d holds %0d, the model's hits give %0d",
                            what, k, live_of(k), scored[k]));
        end
    endtask

    // the counts read through the sequencer
    task automatic check_read(input string what, input int expected1,
                              input int expected2, input int expected3,
                              input int expected4);
        int expected [1:4] = '{expected1, expected2, expected3, expected4};

        for (int k = 1; k <= 4; k++)
            check(count_of(k) === expected[k],
                  $sformatf("%s: bin %0d reads %0d through the sequencer, expected %0d",
                            what, k, count_of(k), expected[k]));
    endtask

    // ------------------------------------------------------------------------
    // Model pulse
    // ------------------------------------------------------------------------

    real probe_peak_mv;
    real probe_peak_ns;
    real probe_tail_mv;
    real probe_cross_ns;
    real probe_release_ns;
    real probe_hit1_ns;
    real probe_hit4_fall_ns;
    real probe_edge_ns;

    always @(posedge probe_hit[1]) probe_hit1_ns      = $realtime;
    always @(negedge probe_hit[4]) probe_hit4_fall_ns = $realtime;

    task automatic measure_probe();
        probe_peak_mv    = 0.0;
        probe_cross_ns   = -1.0;
        probe_release_ns = -1.0;
        for (int step = 0; step < 400; step++) begin
            #1.0;
            if (probe.shaper_mv > probe_peak_mv) begin
                probe_peak_mv = probe.shaper_mv;
                probe_peak_ns = $realtime - probe_edge_ns;
            end
            if (probe_cross_ns < 0.0 && probe.shaper_mv > model.DEPTH1_MV)
                probe_cross_ns = $realtime;
            if (probe_peak_mv > model.DEPTH4_MV && probe_release_ns < 0.0 &&
                probe.shaper_mv < model.DEPTH4_MV - model.HYSTERESIS_MV)
                probe_release_ns = $realtime;
            if (step == 299)
                probe_tail_mv = probe.shaper_mv;
        end
    endtask

    // watchdog
    initial begin
        #2_000_000.0;
        $fatal(1, "self-test testbench did not finish");
    end

    // ------------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------------

    real charges [4] = '{3.2, 6.5, 10.5, 16.0};
    int  expected [1:4];
    int  bin;
    int  strobes_before;
    real reset_ns;

    initial begin

        // model pulse against its equation, 15 fC test charge
        #3.0;
        probe_edge_ns = $realtime;
        probe_inject  = 1'b1;
        measure_probe();
        check(near(probe_peak_mv, 15.0 * model.TEST_GAIN_MV_PER_FC, 0.5),
              $sformatf("model peak %0.2f mV for 15 fC", probe_peak_mv));
        check(near(probe_peak_ns, model.SHAPING_TIME_NS, 1.5),
              $sformatf("model peak %0.1f ns after the strobe", probe_peak_ns));
        check(probe_tail_mv < 0.02 * probe_peak_mv,
              $sformatf("model tail %0.2f mV 300 ns after the strobe", probe_tail_mv));
        check(near(probe_hit1_ns - probe_cross_ns, model.COMPARATOR_DELAY_NS, 1.0),
              $sformatf("hit 1 %0.1f ns after the threshold crossing",
                        probe_hit1_ns - probe_cross_ns));
        check(near(probe_hit4_fall_ns - probe_release_ns, model.COMPARATOR_DELAY_NS, 1.0),
              $sformatf("hit 4 fell %0.1f ns after the release level",
                        probe_hit4_fall_ns - probe_release_ns));
        probe_inject = 1'b0;

        // model sensor hit, 10 fC
        probe_edge_ns = $realtime;
        probe.sensor_hit(10.0);
        measure_probe();
        check(near(probe_peak_mv, 10.0 * model.SENSOR_GAIN_MV_PER_FC, 0.5),
              $sformatf("model peak %0.2f mV for a 10 fC sensor hit", probe_peak_mv));

        // reset release
        repeat (10) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        check(inject === 1'b0 && busy === 1'b0 && done === 1'b0,
              "inject, busy or done not low after reset");
        check({count1, count2, count3, count4} === '0, "held counts not zero after reset");
        check({channel_count1, channel_count2, channel_count3, channel_count4} === '0,
              "counters not zero after reset");

        // one test charge per bin, 16 strobes each
        foreach (charges[index]) begin
            bin = index + 1;
            launch(16, 50, 10, charges[index]);
            wait_sequence(16, 50);
            check_timing($sformatf("%0.1f fC", charges[index]), 16, 50, 10);
            for (int k = 1; k <= 4; k++)
                expected[k] = k == bin ? 16 : 0;
            check(bin_of(charges[index] * model.TEST_GAIN_MV_PER_FC) == bin,
                  $sformatf("%0.1f fC is not in bin %0d of the model", charges[index], bin));
            check_counts($sformatf("%0.1f fC", charges[index]),
                         expected[1], expected[2], expected[3], expected[4]);
            check_read($sformatf("%0.1f fC", charges[index]),
                       expected[1], expected[2], expected[3], expected[4]);
        end

        // done and counts held, and a sensor hit still counted by the channel
        repeat (200) @(posedge clk);
        check(done === 1'b1 && busy === 1'b0, "done not held after the sequence");
        check_counts("counts held", 0, 0, 0, 16);
        model.sensor_hit(10.0);
        repeat (50) @(posedge clk);
        check(done === 1'b1, "done dropped on a sensor hit");
        check_counts("sensor hit after done", 0, 0, 1, 16);
        check_read("held over a sensor hit", 0, 0, 0, 16);

        // single strobe
        launch(1, 50, 10, 6.0);
        wait_sequence(1, 50);
        check_timing("one strobe", 1, 50, 10);
        check_counts("one strobe", 0, 1, 0, 0);
        check_read("one strobe", 0, 1, 0, 0);

        // largest count, short spacing
        launch(255, 25, 5, 10.0);
        wait_sequence(255, 25);
        check_timing("255 strobes", 255, 25, 5);
        check_counts("255 strobes", 0, 0, 255, 0);
        check_read("255 strobes", 0, 0, 255, 0);

        // start while busy
        launch(4, 50, 10, 2.9);
        repeat (100) @(negedge clk);
        start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;
        wait_sequence(4, 50);
        check_timing("start while busy", 4, 50, 10);
        check_counts("start while busy", 4, 0, 0, 0);
        check_read("start while busy", 4, 0, 0, 0);

        // pile-up of two strobes 50 ns apart, one event
        launch(2, 5, 2, 6.0);
        wait_sequence(2, 5);
        check_timing("piled strobes", 2, 5, 2);
        bin = bin_of(piled_peak_mv(6.0 * model.TEST_GAIN_MV_PER_FC,
                                   6.0 * model.TEST_GAIN_MV_PER_FC, 50.0));
        check(bin == 3, $sformatf("piled strobes peak in bin %0d, expected 3", bin));
        check_counts("piled strobes", 0, 0, 1, 0);

        // The piled event outlasts the 100 ns sequence, so it is read by a
        // start with no strobe.
        launch(0, 50, 10, 6.0);
        check_read("piled strobes, read later", 0, 0, 1, 0);

        // pile-up of a strobe and a sensor hit 20 ns later, one event
        launch(1, 50, 10, 2.9);
        repeat (2) @(posedge clk);
        model.sensor_hit(6.0);
        wait_sequence(1, 50);
        check_timing("strobe and sensor hit", 1, 50, 10);
        bin = bin_of(piled_peak_mv(2.9 * model.TEST_GAIN_MV_PER_FC,
                                   6.0 * model.SENSOR_GAIN_MV_PER_FC, 20.0));
        check(bin == 3, $sformatf("strobe and sensor hit peak in bin %0d, expected 3", bin));
        check_counts("strobe and sensor hit", 0, 0, 1, 0);
        check_read("strobe and sensor hit", 0, 0, 1, 0);

        // width equal to the spacing, and above it
        launch(3, 40, 40, 6.0);
        wait_sequence(3, 40);
        check_timing("width equal to spacing", 3, 40, 40);
        check_counts("width equal to spacing", 0, 3, 0, 0);
        check_read("width equal to spacing", 0, 3, 0, 0);
        launch(3, 40, 1000, 6.0);
        wait_sequence(3, 40);
        check_timing("width above spacing", 3, 40, 1000);
        check_counts("width above spacing", 0, 3, 0, 0);
        check_read("width above spacing", 0, 3, 0, 0);

        // width 0 counts the sensor alone
        launch(3, 40, 0, 15.0);
        repeat (60) @(posedge clk);
        model.sensor_hit(10.0);
        wait_sequence(3, 40);
        check_timing("width 0", 3, 40, 0);
        check_counts("width 0", 0, 0, 1, 0);
        check_read("width 0", 0, 0, 1, 0);

        // spacing 1 and 0, no strobe
        launch(5, 1, 3, 6.0);
        wait_sequence(5, 1);
        check_timing("spacing 1", 5, 1, 3);
        check_counts("spacing 1", 0, 0, 0, 0);
        check_read("spacing 1", 0, 0, 0, 0);
        launch(2, 50, 10, 2.9);
        wait_sequence(2, 50);
        launch(5, 0, 3, 6.0);
        wait_sequence(5, 0);
        check_timing("spacing 0", 5, 0, 3);
        check_counts("spacing 0", 0, 0, 0, 0);
        check_read("spacing 0", 0, 0, 0, 0);

        // no strobe at all only reads the counts, at once
        launch(2, 50, 10, 10.0);
        wait_sequence(2, 50);
        check_counts("before 0 strobes", 0, 0, 2, 0);
        model.sensor_hit(15.0);
        repeat (50) @(posedge clk);
        launch(0, 50, 10, 10.0);
        check(done === 1'b1 && busy === 1'b0, "0 strobes: not done at launch");
        check_read("0 strobes at launch", 0, 0, 2, 1);
        wait_sequence(0, 50);
        check_timing("0 strobes", 0, 50, 10);
        check({channel_count1, channel_count2, channel_count3, channel_count4} ===
              {16'd0, 16'd0, 16'd2, 16'd1},
              "0 strobes: the channel's counters changed");
        check_read("0 strobes", 0, 0, 2, 1);

        // reset during a strobe
        launch(16, 50, 10, 10.0);
        while (rise_ns.size() < 5)
            @(posedge clk);
        repeat (3) @(posedge clk);
        #2.3;
        check(inject === 1'b1 && channel_count3 == 4, "fifth strobe not under way");
        strobes_before = rise_ns.size();
        reset_ns = $realtime;
        rst_n = 1'b0;
        #0.1;
        check(inject === 1'b0 && busy === 1'b0 && done === 1'b0,
              "inject, busy or done not dropped at once by reset");
        check({count1, count2, count3, count4} === '0,
              "held counts not cleared at once by reset");
        check({channel_count1, channel_count2, channel_count3, channel_count4} === '0,
              "counters not cleared at once by reset");
        repeat (100) @(negedge clk);
        rst_n = 1'b1;
        repeat (300) @(posedge clk);
        check(rise_ns.size() == strobes_before && busy_rise_ns.size() == 1,
              "strobes went on after reset");
        check(inject === 1'b0 && busy === 1'b0 && done === 1'b0,
              "not idle after reset in a sequence");
        check({count1, count2, count3, count4,
               channel_count1, channel_count2, channel_count3, channel_count4} === '0,
              "counts not zero after reset in a sequence");

        // sequence after the reset, then reset while done
        launch(16, 50, 10, 6.0);
        wait_sequence(16, 50);
        check_timing("after reset", 16, 50, 10);
        check_counts("after reset", 0, 16, 0, 0);
        check_read("after reset", 0, 16, 0, 0);
        #3.7;
        rst_n = 1'b0;
        #0.1;
        check(done === 1'b0 &&
              {count1, count2, count3, count4,
               channel_count1, channel_count2, channel_count3, channel_count4} === '0,
              "done or counts not cleared by reset");
        repeat (20) @(negedge clk);
        rst_n = 1'b1;
        repeat (20) @(negedge clk);
        check(inject === 1'b0 && busy === 1'b0 && done === 1'b0,
              "not idle after reset while done");

        // results
        $display("failures = %0d", failed);
        $display("checks = %0d", passed + failed);
        $finish(0);
    end

endmodule

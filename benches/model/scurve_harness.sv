// ----------------------------------------------------------------------------
// scurve_harness.sv  self-test sequencer and binning on sampled hits
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module scurve_harness #(
    parameter int CHANNELS = 1,
    parameter int STEPS    = 1,
    parameter int PULSES   = 16,
    parameter int SPACING  = 100,
    parameter int WIDTH    = 30,
    parameter int FIRST    = 20,
    parameter int PERIOD   = 2000
);

    logic                  clk = 1'b0;
    logic                  rst_n = 1'b0;
    logic                  start;
    logic [4*CHANNELS-1:0] sampled;
    logic [CHANNELS-1:0]   inject;
    logic [CHANNELS-1:0]   done;
    logic [CHANNELS-1:0]   done_last;
    int                    cycle;
    int                    reported;

    // ------------------------------------------------------------------ clock and reset
    // Rising edges fall at 5 + 10 k ns, where the analog run's sample k
    // stands at 10 k ns.

    always #5 clk = ~clk;

    initial #12 rst_n = 1'b1;

    // ------------------------------------------------------------------ hit samples
    // One line per clock cycle, CHANNELS hex digits with channel 0 last and
    // hit 1 in each digit's lowest bit. Each line is applied half a cycle
    // ahead of the edge that samples it. Without a file the hits stay low,
    // which gives the strobe times alone.

    int    samples_file = 0;
    string samples_path;

    initial begin
        sampled = '0;
        if ($value$plusargs("hits=%s", samples_path)) begin
            samples_file = $fopen(samples_path, "r");
            if (samples_file == 0) begin
                $display("error: cannot open %s", samples_path);
                $finish;
            end
            next_sample();
        end
    end

    task automatic next_sample;
        if ($fscanf(samples_file, "%h\n", sampled) != 1) begin
            $display("error: the hit samples end at %0d ns", $time);
            $finish;
        end
    endtask

    always @(negedge clk)
        if (samples_file != 0)
            next_sample();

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

    // ------------------------------------------------------------------ channels
    // Each channel has its own copy of the sequencer to read its counts. The
    // copies see the same start, so their strobes are identical.

    for (genvar c = 0; c < CHANNELS; c++) begin : channel

        logic        clear;
        logic [15:0] bin1, bin2, bin3, bin4;
        logic [15:0] count1, count2, count3, count4;
        int          step;

        luzbin_binning binning (
            .clk    (clk),
            .rst_n  (rst_n),
            .clear  (clear),
            .hit    (sampled[4*c +: 4]),
            .count1 (bin1),
            .count2 (bin2),
            .count3 (bin3),
            .count4 (bin4)
        );

        luzbin_selftest sequencer (
            .clk            (clk),
            .rst_n          (rst_n),
            .start          (start),
            .pulses         (8'(PULSES)),
            .spacing        (16'(SPACING)),
            .width          (16'(WIDTH)),
            .channel_count1 (bin1),
            .channel_count2 (bin2),
            .channel_count3 (bin3),
            .channel_count4 (bin4),
            .inject         (inject[c]),
            .clear          (clear),
            .busy           (),
            .done           (done[c]),
            .count1         (count1),
            .count2         (count2),
            .count3         (count3),
            .count4         (count4)
        );

        always @(posedge clk or negedge rst_n)
            if (!rst_n) begin
                done_last[c] <= 1'b0;
                step         <= 0;
            end else begin
                done_last[c] <= done[c];
                if (done[c] && !done_last[c]) begin
                    $display("scurve_step %0d %0d %0d %0d %0d %0d",
                             step, c, count1, count2, count3, count4);
                    step <= step + 1;
                end
            end

    end

    // ------------------------------------------------------------------ strobes and end
    always @(inject[0])
        $display("inject %0d %b", $time, inject[0]);

    always @(posedge clk)
        if (inject != {CHANNELS{inject[0]}}) begin
            $display("error: the sequencer copies disagree at %0d ns", $time);
            $finish;
        end

    always @(posedge done[0]) begin
        reported = reported + 1;
        if (reported == STEPS) begin
            repeat (2) @(posedge clk);
            $display("end %0d", $time);
            $finish;
        end
    end

    initial reported = 0;

endmodule

// ----------------------------------------------------------------------------
// power_tb.sv  hit train for the channel logic's power
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module power_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    // +rate_mcps=R sets the mean hit rate (0 is idle) and +vcd=FILE the
    // activity file. The dump covers the whole run from time 0, because the
    // timer takes the file's length as the time base.

    localparam real CLK_PERIOD = 10.0;
    localparam real RUN_NS     = 50_000.0;
    localparam real RESET_NS   = 30.0;

    real    rate_mcps = 0.0;
    string  vcd_file  = "power.vcd";
    integer seed      = 20261225;

    // sort charges, one drawn per hit
    real charges [5] = '{1.0, 3.0, 5.8, 9.7, 16.0};

    // ------------------------------------------------------------------------
    // Channel logic and chain model
    // ------------------------------------------------------------------------

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        clear = 1'b0;
    logic [4:1]  hit;
    logic [15:0] count1, count2, count3, count4;
    logic        cfg_out;
    logic [4:0]  trim1, trim2, trim3, trim4;
    logic        fast;

    always #(CLK_PERIOD / 2) clk = ~clk;

    // The configuration register is idle, as it is while the channel counts.
    luzbin_channel dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .clear     (clear),
        .hit       (hit),
        .cfg_data  (1'b0),
        .cfg_shift (1'b0),
        .cfg_load  (1'b0),
        .count1    (count1),
        .count2    (count2),
        .count3    (count3),
        .count4    (count4),
        .cfg_out   (cfg_out),
        .trim1     (trim1),
        .trim2     (trim2),
        .trim3     (trim3),
        .trim4     (trim4),
        .fast      (fast)
    );

    chain_model model (
        .inject         (1'b0),
        .test_charge_fc (0.0),
        .hit            (hit)
    );

    // ------------------------------------------------------------------------
    // Hit train
    // ------------------------------------------------------------------------
    // Poisson arrivals at the mean rate, seeded, from the reset release on.

    int  hits = 0;
    real gap_ns;
    real draw;

    initial begin
        if ($value$plusargs("rate_mcps=%f", rate_mcps) == 0)
            $fatal(1, "power_tb needs +rate_mcps");
        void'($value$plusargs("vcd=%s", vcd_file));
        $dumpfile(vcd_file);
        $dumpvars(0, dut);

        #(RESET_NS);
        rst_n = 1'b1;

        if (rate_mcps > 0.0)
            forever begin
                draw   = ({$random(seed)} % 1_000_000 + 0.5) / 1_000_000.0;
                gap_ns = -$ln(draw) * 1000.0 / rate_mcps;
                #(gap_ns);
                if ($realtime >= RUN_NS)
                    break;
                model.sensor_hit(charges[{$random(seed)} % 5]);
                hits++;
            end
    end

    initial begin
        #(RUN_NS);
        $dumpflush;
        $display("hits = %0d", hits);
        $display("counted = %0d", count1 + count2 + count3 + count4);
        $finish(0);
    end

endmodule

// ----------------------------------------------------------------------------
// config_load.sv  trim codes shifted into each channel's register
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module config_load #(
    parameter int CHANNELS = 1
);

    localparam int FRAME_BITS = 21;

    logic                clk = 1'b0;
    logic                rst_n = 1'b0;
    logic                cfg_data = 1'b0;
    logic                cfg_shift = 1'b0;
    logic                cfg_load = 1'b0;
    logic [CHANNELS-1:0] select = '0;
    logic [CHANNELS-1:0] cfg_out;
    logic                print = 1'b0;

    always #5 clk = ~clk;

    // ------------------------------------------------------------------ registers
    // One register per channel, each shifted and loaded while it alone is
    // selected.

    for (genvar c = 0; c < CHANNELS; c++) begin : channel

        logic [4:0] trim1, trim2, trim3, trim4;
        logic       fast;

        luzbin_config configuration (
            .clk       (clk),
            .rst_n     (rst_n),
            .cfg_data  (cfg_data),
            .cfg_shift (cfg_shift && select[c]),
            .cfg_load  (cfg_load && select[c]),
            .cfg_out   (cfg_out[c]),
            .trim1     (trim1),
            .trim2     (trim2),
            .trim3     (trim3),
            .trim4     (trim4),
            .fast      (fast)
        );

        always @(posedge clk)
            if (select[c] && print)
                $display("trims %0d %0d %0d %0d %0d %0d", c, trim1, trim2, trim3, trim4, fast);

    end

    // ------------------------------------------------------------------ tester
    // Inputs move on falling clk edges. Each frame is shifted in and loaded,
    // then a frame of zeros pushes it out on cfg_out for read-back.

    logic [FRAME_BITS-1:0] frame;
    logic [FRAME_BITS-1:0] read_back;
    int                    frames;
    string                 frames_path;

    task automatic shift_frame(input logic [FRAME_BITS-1:0] bits,
                               input int                    c,
                               output logic [FRAME_BITS-1:0] out);
        cfg_shift = 1'b1;
        for (int index = FRAME_BITS - 1; index >= 0; index--) begin
            cfg_data   = bits[index];
            out[index] = cfg_out[c];
            @(negedge clk);
        end
        cfg_shift = 1'b0;
        cfg_data  = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("frames=%s", frames_path)) begin
            $display("error: no +frames file");
            $finish;
        end
        frames = $fopen(frames_path, "r");
        if (frames == 0) begin
            $display("error: cannot open %s", frames_path);
            $finish;
        end
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        for (int c = 0; c < CHANNELS; c++) begin
            if ($fscanf(frames, "%h\n", frame) != 1) begin
                $display("error: no frame for channel %0d", c);
                $finish;
            end
            select = '0;
            select[c] = 1'b1;
            @(negedge clk);
            shift_frame(frame, c, read_back);
            cfg_load = 1'b1;
            @(negedge clk);
            cfg_load = 1'b0;
            @(negedge clk);
            print = 1'b1;
            @(negedge clk);
            print = 1'b0;
            shift_frame('0, c, read_back);
            $display("read_back %0d %h", c, read_back);
        end
        $finish;
    end

endmodule

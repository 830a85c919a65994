// ----------------------------------------------------------------------------
// selftest_channel.svh  sequencer and one channel's logic, wired together
// ----------------------------------------------------------------------------

// The including module declares every net named here (channel_count1 to
// channel_count4 are the channel's own counts) and is compiled with -I on
// this folder.

    luzbin_selftest sequencer (
        .clk            (clk),
        .rst_n          (rst_n),
        .start          (start),
        .pulses         (pulses),
        .spacing        (spacing),
        .width          (width),
        .channel_count1 (channel_count1),
        .channel_count2 (channel_count2),
        .channel_count3 (channel_count3),
        .channel_count4 (channel_count4),
        .inject         (inject),
        .clear          (clear),
        .busy           (busy),
        .done           (done),
        .count1         (count1),
        .count2         (count2),
        .count3         (count3),
        .count4         (count4)
    );

    luzbin_channel channel (
        .clk       (clk),
        .rst_n     (rst_n),
        .clear     (clear),
        .hit       (hit),
        .cfg_data  (cfg_data),
        .cfg_shift (cfg_shift),
        .cfg_load  (cfg_load),
        .count1    (channel_count1),
        .count2    (channel_count2),
        .count3    (channel_count3),
        .count4    (channel_count4),
        .cfg_out   (cfg_out),
        .trim1     (trim1),
        .trim2     (trim2),
        .trim3     (trim3),
        .trim4     (trim4),
        .fast      (fast)
    );

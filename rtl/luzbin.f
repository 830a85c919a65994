# Channel logic and self-test sequencer, each module in the order it is used
rtl/luzbin_clock_gate.sv
rtl/luzbin_binning.sv
rtl/luzbin_config.sv
rtl/luzbin_channel.sv
rtl/luzbin_selftest.sv

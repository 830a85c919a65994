# ----------------------------------------------------------------------------
# channel.mk  OpenROAD flow of one channel's logic
# ----------------------------------------------------------------------------

LOGIC_MODULES = luzbin_channel luzbin_binning luzbin_config luzbin_clock_gate

include $(dir $(lastword $(MAKEFILE_LIST)))common.mk

# ------------------------------------------------------------------ floorplan
# The die is counted against the pixel, so the core is filled densely.
export CORE_UTILIZATION  = 60
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.70

# ------------------------------------------------------------------ clock tree
# The free-running clock reaches only the clock gates and the hits' first
# stage, so the tree is built of small buffers. The tree builder's own
# choice, clkbuf_16, drew most of the idle power.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2

# The tree builder balances the gated branches against the first stage with
# a chain of delay buffers on the free-running clock, which doubled the idle
# power. Without it the first stage is clocked early, which costs only hold
# buffers on its data paths, and those do not toggle while idle.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list {$(CTS_BUF_LIST)} -no_insertion_delay

# ------------------------------------------------------------------ repair
# The counters' reset removal at the slow corner lost its 0.1 ns margin to
# the 5% derates of the routed timing, which the repair does not apply.
export HOLD_SLACK_MARGIN = 0.2

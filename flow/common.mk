# ----------------------------------------------------------------------------
# common.mk  OpenROAD flow settings shared by both logic designs
# ----------------------------------------------------------------------------

# ------------------------------------------------------------------ design
# LOGIC_MODULES is set by the design's own file: the top module first, then
# the modules below it, each in rtl/NAME.sv.
LUZBIN_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NICKNAME    = $(DESIGN_NAME)
export DESIGN_NAME        = $(firstword $(LOGIC_MODULES))
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(foreach module,$(LOGIC_MODULES),$(LUZBIN_ROOT)/rtl/$(module).sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LUZBIN_ROOT)/flow/constraint.sdc

# The stock flow hands the SDC's -period to ABC as picoseconds, but this
# kit's SDC is in ns, so ABC is given the period here.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# The platform's adder map makes each counter's increment a ripple of half
# adders, which left the slow corner 0.19 ns short of 10 ns with the 5%
# derates. Without the map, ABC builds a faster increment.
export ADDER_MAP_FILE :=

# ------------------------------------------------------------------ corners
# Supply 1.7 to 1.9 V and 0 to 70 C, with no view at exactly those ends, so
# each corner takes a view beyond both. At 1.6 V the library is about 8%
# slower at -40 C than at 100 C, so the slow view is the cold one,
# ss_n40C_1v60. At 1.95 V delays hardly move with temperature and the
# flip-flops are quicker cold, so the fast view is ff_n40C_1v95. On this
# block each gives less slack than the 100 C view at its supply.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------ repair
# The port delays count from the built tree, so repair after the tree waits
# for the SDC to be read again in post_cts.tcl. The flow unsets SDC_FILE
# before that step, so the path goes under its own name.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LUZBIN_ROOT)/flow/post_cts.tcl
export LUZBIN_SDC             = $(SDC_FILE)

# ------------------------------------------------------------------ run
export NUM_CORES = 1

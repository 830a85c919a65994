# ----------------------------------------------------------------------------
# sequencer.mk  OpenROAD flow of the self-test sequencer
# ----------------------------------------------------------------------------

LOGIC_MODULES = luzbin_selftest luzbin_clock_gate

include $(dir $(lastword $(MAKEFILE_LIST)))common.mk

# ------------------------------------------------------------------ floorplan
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# ----------------------------------------------------------------------------
# Makefile  builds and tests for luzbin
# ----------------------------------------------------------------------------

IVERILOG       := iverilog
IVERILOG_FLAGS := -g2012 -Wall
VVP            := vvp

LOGIC_DIR      := build/logic
BINNING_RTL    := rtl/luzbin_binning.sv
BINNING_TB     := tests/logic/binning_tb.sv

.PHONY: all build logic clean

all: build

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# The logic is compiled again on every call, so a stale .vvp can never reach
# d_cosim. It takes well under a second.

build:
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) $(IVERILOG_FLAGS) -s luzbin_binning \
	    -o $(LOGIC_DIR)/luzbin_binning.vvp $(BINNING_RTL)

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

logic:
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) $(IVERILOG_FLAGS) -s binning_tb \
	    -o $(LOGIC_DIR)/binning_tb.vvp $(BINNING_TB) $(BINNING_RTL)
	cd $(LOGIC_DIR) && $(VVP) -n binning_tb.vvp

# ----------------------------------------------------------------------------
# Clean
# ----------------------------------------------------------------------------

clean:
	rm -rf $(LOGIC_DIR)

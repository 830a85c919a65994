# ----------------------------------------------------------------------------
# Makefile  builds and tests for luzbin
# ----------------------------------------------------------------------------

IVERILOG       := iverilog
IVERILOG_FLAGS := -g2012 -Wall
VVP            := vvp

PYTHON_EXE     ?= python3

LOGIC_DIR      := build/logic
RTL_LIST       := rtl/luzbin.f
BENCH_INCLUDE  := benches
TEST_INCLUDE   := tests/logic
BINNING_TB     := tests/logic/binning_tb.sv
TESTMODE_GLUE  := benches/testmode_logic.sv
CHANNEL_GLUE   := benches/channel_logic.sv

SIGNOFF        := signoff
CONFIG         := signoff/luzbin.toml
REVIEW_DIR     := build/review

.PHONY: all build logic clean typical check review review-op review-leakage
.PHONY: review-noise review-logic noise-budget loop inject review-corners crossings
.PHONY: review-headroom scurves threshold4 rate-curves model-corners plots trim-corners
.PHONY: measure layout layout-png flow testmode-step

all: build

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# The logic is compiled again on every call, so a stale .vvp can never reach
# d_cosim. It takes well under a second.

build:
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) $(IVERILOG_FLAGS) -I $(BENCH_INCLUDE) -s channel_logic \
	    -o $(LOGIC_DIR)/channel_logic.vvp -c $(RTL_LIST) $(CHANNEL_GLUE)
	$(IVERILOG) $(IVERILOG_FLAGS) -s luzbin_config \
	    -o $(LOGIC_DIR)/luzbin_config.vvp -c $(RTL_LIST)
	$(IVERILOG) $(IVERILOG_FLAGS) -I $(BENCH_INCLUDE) -s testmode_logic \
	    -o $(LOGIC_DIR)/testmode_logic.vvp -c $(RTL_LIST) $(TESTMODE_GLUE)

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# layout-png draws doc/csa_layout.png, which is committed, from the GDS.

layout:
	$(PYTHON_EXE) layout/csa.py

layout-png: layout
	$(PYTHON_EXE) layout/csa.py --png doc/csa_layout.png

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
# The channel logic and the sequencer from RTL to GDS on sky130hd under
# build/flow, with their routed slack at the slow and fast corners and the
# channel logic's area and power. Each design's top and sources are set in
# flow/channel.mk and flow/sequencer.mk.

flow:
	python3 tools/flow.py

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

# The self-test, configuration and reset benches print their figures, so
# their failures are read from the log.
logic:
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) $(IVERILOG_FLAGS) -I $(TEST_INCLUDE) -s binning_tb \
	    -o $(LOGIC_DIR)/binning_tb.vvp -c $(RTL_LIST) $(BINNING_TB)
	cd $(LOGIC_DIR) && $(VVP) -n binning_tb.vvp
	SIGNOFF_DIR=$(LOGIC_DIR) python3 tools/logic_bench.py \
	    > $(LOGIC_DIR)/logic_bench.log || { cat $(LOGIC_DIR)/logic_bench.log; exit 1; }
	@cat $(LOGIC_DIR)/logic_bench.log
	@grep -qx 'failures = 0' $(LOGIC_DIR)/logic_bench.log || \
	    { echo "logic bench failed"; exit 1; }
	@grep -qx 'reset_unknowns = 0' $(LOGIC_DIR)/logic_bench.log || \
	    { echo "reset test found unknown outputs"; exit 1; }

measure:
	tests/measure/run
	python3 -m unittest discover -s tests/tools

# ----------------------------------------------------------------------------
# Channel at typical
# ----------------------------------------------------------------------------
# Sorts the hits of the sort bench at tt and prints the four bin counts.
# Every target that simulates the channel first makes what it simulates: the
# logic for d_cosim and the layout of every drawn block.

CHANNEL := build layout

typical: $(CHANNEL)
	$(SIGNOFF) sim $(CONFIG) sort --corner tt --out build/typical \
	    > build/typical.log || { cat build/typical.log; exit 1; }
	@cat build/typical.log
	@counts=$$(grep -o 'count[1-4]=[0-9]*' build/typical.log) && \
	    echo "bin counts:" $$counts

# ----------------------------------------------------------------------------
# Review runs
# ----------------------------------------------------------------------------

review: review-op review-leakage review-noise review-logic

# tail source V_SD, vgf and the bias sink V_DS at ss_cold (R2, R10), and
# the input device at tt
review-op: $(CHANNEL)
	$(SIGNOFF) sim $(CONFIG) review_op --schematic --corner tt,ss_cold,ff_cold \
	    --out $(REVIEW_DIR)/op

# leakage sweep, and test mode with no leakage at 0.2 pF (R4)
review-leakage: $(CHANNEL)
	$(SIGNOFF) sim $(CONFIG) review_leakage --corner tt \
	    --out $(REVIEW_DIR)/leakage
	$(SIGNOFF) sim $(CONFIG) testmode --corner tt,ss_hot --at ileak=0 \
	    --at cdet=0.2p --out $(REVIEW_DIR)/testmode_no_leakage

# ENC at tt and ss_hot with the chosen input device, then with each other
# length tried at the specification's width, and with L = 0.15 um at two
# weak-inversion widths (R9, R22). At 0.15 um, 38.8 um takes mu as 0.032
# m2/V s and 58.92 um takes the u0 of the kit's model bin. Each copy gets its
# own split as well. A missed enc row is a result here, so only a run that
# printed no figure fails.
INPUT_CHOSEN   := w=71.44 l=0.28 nf=8
INPUT_JUNCTION := ad=20.72 as=20.72 pd=147.5 ps=147.5
INPUT_TRIED    := 0.5:40:4 0.42:47.64:6 0.35:57.15:6 0.15:38.8:4 0.15:58.92:6

review-noise: $(CHANNEL)
	mkdir -p $(REVIEW_DIR)
	grep -q '$(INPUT_CHOSEN)' circuits/csa.spice
	grep -q '$(INPUT_JUNCTION)' circuits/csa.spice
	$(SIGNOFF) sim $(CONFIG) noise --schematic --corner tt,ss_hot \
	    --out $(REVIEW_DIR)/noise > $(REVIEW_DIR)/noise.log || true
	cat $(REVIEW_DIR)/noise.log
	grep -q '^noise ss_hot: .*enc_e=' $(REVIEW_DIR)/noise.log
	$(MAKE) --no-print-directory noise-budget
	@for input in $(INPUT_TRIED); do \
	    set -- $$(echo $$input | tr : ' '); \
	    name=l$$1_w$$2; \
	    ad=$$(awk "BEGIN { printf \"%.4g\", 0.29 * $$2 }"); \
	    pd=$$(awk "BEGIN { printf \"%.4g\", 2 * ($$2 + 0.29 * $$3) }"); \
	    sed -e "s/$(INPUT_CHOSEN)/w=$$2 l=$$1 nf=$$3/" \
	        -e "s/$(INPUT_JUNCTION)/ad=$$ad as=$$ad pd=$$pd ps=$$pd/" \
	        circuits/csa.spice > $(REVIEW_DIR)/csa_$$name.spice; \
	    grep -q "w=$$2 l=$$1 nf=$$3" $(REVIEW_DIR)/csa_$$name.spice || exit 1; \
	    grep -q "ad=$$ad as=$$ad pd=$$pd" $(REVIEW_DIR)/csa_$$name.spice || exit 1; \
	    echo "---- input device w=$$2 l=$$1 nf=$$3"; \
	    $(SIGNOFF) sim $(CONFIG) noise --schematic --corner tt,ss_hot \
	        -D csa=$(REVIEW_DIR)/csa_$$name.spice --out $(REVIEW_DIR)/noise_$$name \
	        > $(REVIEW_DIR)/noise_$$name.log || true; \
	    grep '^noise ' $(REVIEW_DIR)/noise_$$name.log; \
	    grep -q '^noise ss_hot: .*enc_e=' $(REVIEW_DIR)/noise_$$name.log || exit 1; \
	    $(MAKE) --no-print-directory noise-budget \
	        NOISE_CSA=$(REVIEW_DIR)/csa_$$name.spice \
	        NOISE_OUT=$(REVIEW_DIR)/noise_budget_$$name || exit 1; \
	done

# ENC split by device group at tt and ss_hot, from the schematic, so the
# device paths are the circuits' own. NOISE_CSA runs it on another copy of
# the CSA.
NOISE_CSA      ?= circuits/csa.spice
NOISE_OUT      ?= $(REVIEW_DIR)/noise_budget

noise-budget: $(CHANNEL)
	mkdir -p $(REVIEW_DIR)
	$(SIGNOFF) sim $(CONFIG) noise_budget --corner tt,ss_hot --schematic \
	    -D csa=$(NOISE_CSA) --out $(NOISE_OUT) > $(NOISE_OUT).log
	@for corner in tt ss_hot; do \
	    echo "---- ENC split at $$corner"; \
	    python3 tools/noise_budget.py \
	        $(NOISE_OUT)/spec/noise_budget/$$corner/device_noise.txt \
	        || exit 1; \
	done

# CSA loop over C_det and its rest-level loop, at every corner, from the
# schematic
loop: $(CHANNEL)
	mkdir -p $(REVIEW_DIR)
	$(SIGNOFF) sim $(CONFIG) csa_loop csa_rest_loop --schematic \
	    --out $(REVIEW_DIR)/loop > $(REVIEW_DIR)/loop.log || \
	    { cat $(REVIEW_DIR)/loop.log; exit 1; }
	@cat $(REVIEW_DIR)/loop.log

# CSA output peak on the sort sequence, with the fold source's and the PMOS
# cascode's V_DS minus V_DSsat at that peak (R14, R18)
review-headroom: $(CHANNEL)
	mkdir -p $(REVIEW_DIR)
	$(SIGNOFF) sim $(CONFIG) sort --schematic --corner ss_cold,ss_hot \
	    --at probe_devices=1 --out $(REVIEW_DIR)/headroom

# each test charge once at tt over 30 fixed-seed mismatch samples, with the
# spread of every distance to a threshold
inject: $(CHANNEL)
	mkdir -p $(REVIEW_DIR)
	$(SIGNOFF) sim $(CONFIG) inject --corner tt --samples 30 \
	    --out $(REVIEW_DIR)/inject > $(REVIEW_DIR)/inject.log
	@cat $(REVIEW_DIR)/inject.log

# gains over the corners from the sensor and from the test charge (R1), the
# tail at 1 pF and ss_hot (R3), and the OTA and PZ-copy margins at the 16 fC
# peak at ff_cold (R7, R8)
review-corners: $(CHANNEL)
	mkdir -p $(REVIEW_DIR)
	$(SIGNOFF) sim $(CONFIG) inject --corner tt,ss_cold,ss_hot,ff_cold \
	    --out $(REVIEW_DIR)/inject_corners > $(REVIEW_DIR)/corners.log
	$(SIGNOFF) sim $(CONFIG) pulse --corner ss_hot --at cdet=1p \
	    --out $(REVIEW_DIR)/pulse_1p >> $(REVIEW_DIR)/corners.log
	$(SIGNOFF) sim $(CONFIG) linearity --corner ff_cold --schematic --at probe_devices=1 \
	    --out $(REVIEW_DIR)/linearity_ff_cold >> $(REVIEW_DIR)/corners.log
	@cat $(REVIEW_DIR)/corners.log

# each block's shortest bench at the corner crossings, which CI does not run.
# A missed row is a result here, so only a run that printed no figures fails.
crossings: $(CHANNEL)
	mkdir -p $(REVIEW_DIR)
	$(SIGNOFF) sim benches/crossings.toml csa_loop csa_rest_loop pulse \
	    shaper_loop offset inject startup noise power --samples 0 \
	    --corner ss_0c_1v7,ff_70c_1v7,ss_passives_low,ff_passives_high \
	    --out $(REVIEW_DIR)/crossings > $(REVIEW_DIR)/crossings.log || true
	@cat $(REVIEW_DIR)/crossings.log
	@for bench in csa_loop csa_rest_loop pulse shaper_loop offset inject \
	    startup noise power; do \
	    for corner in ss_0c_1v7 ff_70c_1v7 ss_passives_low ff_passives_high; do \
	        grep -q "^$$bench $$corner[ :].*=" $(REVIEW_DIR)/crossings.log || \
	            { echo "no figures from $$bench at $$corner"; exit 1; }; \
	    done; \
	done

# the tester's two passes and the dense reference S-curves on eight offset
# model channels, at every corner
scurves: $(CHANNEL)
	mkdir -p $(REVIEW_DIR)
	$(SIGNOFF) sim $(CONFIG) scurves --corner tt,ss_cold,ss_hot,ff_cold -j 2 \
	    --out $(REVIEW_DIR)/scurves > $(REVIEW_DIR)/scurves.log
	@cat $(REVIEW_DIR)/scurves.log

# threshold 4's dense S-curve at tt with the noise on and off, and on a copy
# of the model with half the comparator's lag (R37)
threshold4: $(CHANNEL)
	mkdir -p $(REVIEW_DIR)
	$(SIGNOFF) sim $(CONFIG) threshold4 --corner tt \
	    --out $(REVIEW_DIR)/threshold4 > $(REVIEW_DIR)/threshold4.log
	@cat $(REVIEW_DIR)/threshold4.log

# counts per bin against the input rate on the chain model at tt, with the
# dead-time fits
rate-curves: $(CHANNEL)
	mkdir -p $(REVIEW_DIR)
	$(SIGNOFF) sim $(CONFIG) rate_curves --corner tt \
	    --out $(REVIEW_DIR)/rate_curves > $(REVIEW_DIR)/rate_curves.log
	@cat $(REVIEW_DIR)/rate_curves.log

# the chain model against the transistors at every corner, with the pulse
# waveforms that the datasheet plots
model-corners: $(CHANNEL)
	mkdir -p $(REVIEW_DIR)
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_cold \
	    --out $(REVIEW_DIR)/model > $(REVIEW_DIR)/model.log
	@cat $(REVIEW_DIR)/model.log

# trim codes found at tt over 30 mismatch samples, then loaded on the same
# samples at ss_hot and ff_cold, with each threshold's spread about its mean.
# The trim deck reads the codes from build/trim/codes.raw by its seed.
TRIM_DIR := build/trim

trim-corners: $(CHANNEL)
	mkdir -p $(TRIM_DIR)
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --out $(TRIM_DIR)/tt \
	    > $(TRIM_DIR)/tt.log || { cat $(TRIM_DIR)/tt.log; exit 1; }
	python3 tools/trim_codes.py $(TRIM_DIR)/tt --codes $(TRIM_DIR)/codes.raw
	for corner in ss_hot ff_cold; do \
	    $(SIGNOFF) sim $(CONFIG) trim --corner $$corner --at apply=1 \
	        --out $(TRIM_DIR)/$$corner > $(TRIM_DIR)/$$corner.log || \
	        { cat $(TRIM_DIR)/$$corner.log; exit 1; }; \
	done
	python3 tools/trim_codes.py $(TRIM_DIR)/tt $(TRIM_DIR)/ss_hot $(TRIM_DIR)/ff_cold

# the datasheet's plots, from the runs of model-corners, scurves, rate-curves
# and noise-budget, drawn by a Python with matplotlib in build/plots
PLOT_PYTHON := build/plots/venv/bin/python

$(PLOT_PYTHON):
	python3 -m venv build/plots/venv
	$(PLOT_PYTHON) -m pip install -q matplotlib numpy

plots: $(PLOT_PYTHON)
	$(PLOT_PYTHON) tools/plots.py

# the R6 pile-up sequence runs inside the logic testbench
review-logic: logic

# time-step record of the test-mode bench at ss_cold, its slowest corner: the
# counts and the crossing times at the bench's 2 ns step and at 1 ns (R24)
testmode-step: build
	mkdir -p $(REVIEW_DIR)
	$(SIGNOFF) sim $(CONFIG) testmode --schematic --corner ss_cold -j 2 \
	    --at tstep=2n,1n --out $(REVIEW_DIR)/testmode_step \
	    > $(REVIEW_DIR)/testmode_step.log
	@for step in 2n 1n; do \
	    echo "---- step $$step"; \
	    grep -E '^(count[1-4]|early|misbinned|cross[1-4]_ns) =' \
	        $(REVIEW_DIR)/testmode_step/spec/testmode/ss_cold_tstep_$$step/run.log \
	        || exit 1; \
	done

# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
# The whole sign-off run and the project's own tests, as CI runs them.

check: $(CHANNEL) logic measure
	@start=$$(date +%s); status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    $(SIGNOFF) run $$config || status=1; \
	    python3 tools/bench_times.py build/signoff/$$name || status=1; \
	done; \
	echo "signoff run: $$(( $$(date +%s) - start )) s"; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

# ----------------------------------------------------------------------------
# Clean
# ----------------------------------------------------------------------------

clean:
	rm -rf $(LOGIC_DIR)

# luzbin

luzbin is a photon-counting readout channel in SKY130 for one pixel of a CT
detector. A charge-sensitive amplifier (CSA) with continuous reset feeds a
CR-RC shaper with pole-zero cancellation. Four comparators with hysteresis
compare the shaper output against the taps of a res_high_po string, and
SystemVerilog logic counts each hit once, in the bin of the highest threshold
it crossed. A charge injector lets a production tester check each channel's
gain and thresholds.

Every block is a transistor-level SPICE subcircuit on the SKY130 kit, and the
logic runs inside the transistor benches through ngspice's d_cosim bridge with
Icarus Verilog. The CSA is drawn (layout/csa.py), and every channel bench
simulates its extracted netlist together with the schematics of the other
blocks, which carry estimated wire loads.

## 1 Block diagram

The signal path is shown below. Hits are electrons, so the CSA output steps
up and the shaper output pulses down from its 0.70 V baseline.

```
 test_hi ─┐
 test_lo ─┤ injector                       vth_hi       vth_lo
 inject  ─┘    │                              └─[ 32-unit string ]─┘
               │ C_inj                                 │ th1..th4
 in ───────────┴──[ CSA + PZ ]─── x ───[ shaper ]── sh ──[ comparators 1..4 ]── hit[4:1] ──[ binning ]── count1..4
 sensor 0.5 pF     M_f, Cf, keeper,                                              (SystemVerilog)
 1 nA leakage      12 M_f copies, C_pz
```

The blocks and their files are listed below.

| block | file | contents |
|---|---|---|
| CSA | circuits/csa.spice, layout/csa.py | NMOS input, folded cascode, Cf, C_inj, M_f and its replica bias, the pole-zero network (12 M_f copies, C_pz), rest-level OTA, keeper, compensation, filtered bias |
| shaper | circuits/shaper.spice | R_s, lvt OTA, R_i, C_i, filtered bias |
| thresholds | circuits/thresholds.spice | 32 res_high_po units, taps at 3, 9, 16 and 25 |
| comparator | circuits/comparator.spice | lvt preamplifier, hysteresis stage, output inverter |
| injector | circuits/injector.spice | switches and driver of the C_inj plate |
| channel | circuits/channel.spice | the blocks above, four comparators |
| binning | rtl/luzbin_binning.sv, rtl/luzbin_clock_gate.sv | per-event bin counters, held in reset until released, with a synchronous clear and gated clocks |
| self-test | rtl/luzbin_selftest.sv | at the array's edge, one for all channels: start synchroniser, strobe sequencer for the injector, clear and read of a channel's counters |

## 2 Results

The table gives every row of the specification and every project row, from
the .ci/run of commit d17d8b7 on a clean clone with an empty HOME, in which
`signoff run signoff/luzbin.toml` and `signoff run signoff/csa.toml` both
ended SIGNOFF PASS. The transistor rows simulate the CSA extracted from its
layout and the other blocks from their schematics. The figure is the worst
over the corners where the row runs, and the margin is its distance to the
limit as a share of the limit. The count rows have no margin of their own.
The test_mode, test_distance and test_distance_ff_hot rows are from
`signoff sim` of the testmode and test_distance benches at commit ac10238,
which set the test charges at 3.2, 6.5, 10.5 and 16.0 fC (datasheet,
section 9).

| row | limit | worst figure | corner | margin | view | bench |
|---|---|---|---|---|---|---|
| enc | at most 300 e- | 180.5 e- | ss_hot | 40 % | extracted CSA | noise |
| enc_stretch (stretch) | at most 180 e- | 168.4 e- | tt | 6 % | extracted CSA | noise |
| tail | at most 2 % | 0.97 % | ss_hot | 52 % | extracted CSA | pulse |
| inl | at most 2 % | 0.32 % | ff_cold | 84 % | extracted CSA | linearity |
| offset_th1 to offset_th4 | sigma at most 0.4 fC | 0.23, 0.22, 0.20, 0.22 fC | tt, 30 samples | 43 % | extracted CSA | offset |
| csa_phase_margin | at least 55 deg | 78.5 deg at 0.2 pF | ss_hot | 43 % | extracted CSA | csa_loop, in both configurations |
| shaper_phase_margin | at least 55 deg | 99.2 deg | ff_cold | 80 % | extracted CSA | shaper_loop |
| startup | at most 50 us | 26.5 us | ss_hot | 47 % | extracted CSA | startup, with no capacitance on ib_fb beyond its wiring (datasheet, section 4) |
| sort_typical | 0 hits | 0 hits | tt | count row | extracted CSA | sort |
| sort | 0 hits | 0 hits | every corner | count row | extracted CSA | sort |
| test_mode | 0 injections | 0 injections | every corner | count row | extracted CSA | testmode, with the sequencer in d_cosim |
| power | at most 1 mW | 0.848 mW | tt | 15 % | extracted CSA | power |
| model_peak | at most 3 % | 0.67 % | ff_cold | 78 % | model against the extracted CSA | model |
| rate_stretch (stretch) | 0 double counts at 5 Mcps | 0 of 1000 arrivals | tt | count row | model | rate |
| logic_bench | 0 failures | 0 | no corner | count row | RTL in Icarus | logic |
| logic_checks | at least 16 checks | 926 | no corner | count row | RTL in Icarus | logic |
| logic_reset | 0 unknown outputs | 0 | no corner | count row | RTL in Icarus | logic |
| flow_violations | 0 | 0 | slow and fast | count row | routed logic | flow |
| flow_setup | at least 0 ns | +1.017 ns | ss, -40 C, 1.60 V, 5 % derate | 10 % of the 10 ns period | routed channel logic | flow |
| flow_hold | at least 0 ns | +0.066 ns | ff, -40 C, 1.95 V, 5 % derate | 0.7 % of the period | routed sequencer | flow |
| drc, lvs, pex of the CSA | no error | no violation, 97 devices and 12 ports matched, 1522 fF of wiring | | pass or fail | drawn CSA | signoff/csa.toml |
| tail_mismatch (project) | at most 2 % for every sample | 1.29 % | tt, 30 samples | 36 % | extracted CSA | pulse |
| csa_rest_phase_margin (project) | at least 55 deg | 64.1 deg | ss_cold | 16 % | extracted CSA | csa_rest_loop |
| model_pileup (project) | at most 2 % | 0.62 % | ss_hot | 69 % | model against the extracted CSA | model |
| test_distance (project) | at least 1 fC | 1.32 fC | ss_cold | 32 % | extracted CSA | test_distance |
| test_distance_ff_hot (project) | at least 1 fC | 1.31 fC | ff, 1.7 V, 70 C, passives low | 31 % | extracted CSA | test_distance |
| trim_reach (project) | at least 0.83 fC each side of code 16 | 0.865 fC | ff_cold | 4.2 % | extracted CSA | trim_sweep |
| trim_dnl (project) | DNL at least -0.5 LSB | -0.31 LSB | ss_cold | 38 % | extracted CSA | trim_sweep |
| trim_lsb (stretch) | no limit | 0.071 fC, 0.058 to 0.089 fC over the four comparators | tt | no limit | extracted CSA | trim_sweep |
| trim_carry (project) | step 15 to 16 at least 0 LSB | +0.38 LSB | tt, 30 samples | 0.38 LSB | extracted CSA | trim |
| trimmed_th1 to trimmed_th4 (project) | sigma at most 0.05 fC | 0.024, 0.031, 0.027, 0.018 fC | tt, 30 samples | 39 % | extracted CSA | trim |
| trimmed_th1_miss to trimmed_th4_miss (stretch) | at most 0.1 fC for every sample | 0.047, 0.064, 0.061, 0.046 fC | tt, 30 samples | 36 % | extracted CSA | trim |
| trim_load (project) | at most 0.5 LSB | 0.18 LSB | tt | 64 % | extracted CSA | trim_load, with the register in d_cosim |
| trim_load_code (project) | at most 0.1 codes | 0 codes | tt | count row | extracted CSA | trim_load, with the register in d_cosim |
| tester_thresholds (project) | at most 0.05 fC | 0.0082 fC | tt | 84 % | model | scurves |
| trim_thresholds (project) | at most 0.05 fC | 0.039 fC | tt | 22 % | model | scurves |
| csa.area_um2 (goal) | at most 25,000 um² | 23,186 um² | | 7 % | drawn CSA | signoff/csa.toml |
| logic_die (goal) | at most 12,000 um² | 8,931 um² | | 26 % | routed channel logic | flow |
| channel power (goal) | at most 1 mW | 0.957 mW: 0.848 mW analog and 0.109 mW logic at 5 Mcps | tt | 4.3 % | extracted CSA and routed logic | power and flow |

Three margins are under 5 %. The flow repairs hold to its own 0.1 ns
margin, and the sequencer's hold paths are left 0.066 ns clear at the fast
corner in the derated sign-off timing, on top of the 0.05 ns hold
uncertainty of the constraints. The trim reaches 0.865 fC at ff_cold, 4.2 %
over its 0.83 fC row, because ff_cold has the smallest LSB in fC (the
preamplifier's g_m per current and the channel's gain are both highest
there), and the row asks at every corner for 3.6 sigma of the largest
untrimmed sigma at tt. The offsets at ff_cold ask for 3.6 times 0.204 fC,
0.73 fC (datasheet, section 12.1). The channel power goal keeps 4.3 %,
because the channel logic now takes 0.109 mW at 5 Mcps (0.074 mW idle),
against 0.097 mW in the .ci/run of commit ad46db7, before the configuration
register was added. The register's two clock gates and the clock tree that
feeds them run on the free clock, so most of the rise is there even idle,
with cfg_shift and cfg_load low. The
clock network is 65 % of the logic's power at 5 Mcps, and the power report
gives no split by block. The enc_stretch figure keeps 6 %.

The planted faults are caught in the same run: fault_pz_copies (C_pz of 12
units, drawn from the patched netlist so that lvs still matches) and
fault_ci_area by the tail row at every corner (2.75 to 3.37 % and 9.7 to
36.8 % of the peak), fault_binning by logic_bench (13 failed checks),
fault_config_swap (trim2[3] and trim2[2] swapped at the register's
outputs) by logic_bench (12 failed checks), and fault_cap_array by lvs of
the drawn CSA.

The chain model, its S-curves and count-rate curves, the tester procedure's
results on them and the gain over the corners are in the datasheet.
signoff/pending, which .ci/run prints, holds the blocks and modes not built
yet: the shaper, comparator, threshold string and injector layouts and the
high-rate mode.

### 2.1 CI time

The .ci/run of commit d17d8b7 on a clean clone with an empty HOME took
25.8 min (1546 s) of wall time on 8 cores and 119 min of CPU time, 1453 s
of it in the two sign-off runs. The clone sat outside the folder that holds
the locked limits, so its lock check had nothing to compare. `signoff lock`
in the working checkout, whose signoff/ folder is that of the same commit,
gave LOCK PASS. The deck benches' times of that run are
listed below, as `make check` prints them. The command benches (model,
rate, logic, flow and scurves) keep no run deck, so the table leaves them
out. No deck bench sets the wall time any longer. The times of the run
folders show that the scurves command started as the last deck benches
did and ran for 623 s, the last 10 min of it alone, before the faults
check.

| bench | runs | total (s) | longest (s) |
|---|---|---|---|
| testmode | 4 | 849 | 218 |
| pulse | 34 | 822 | 27 |
| trim | 30 | 766 | 28 |
| offset | 30 | 725 | 26 |
| linearity | 4 | 351 | 88 |
| sort | 4 | 318 | 82 |
| trim_sweep | 4 | 284 | 75 |
| startup | 4 | 95 | 24 |
| noise | 4 | 90 | 24 |
| csa_loop (drawn CSA) | 12 | 26 | 4 |
| csa_loop (channel) | 12 | 22 | 3 |
| trim_load | 1 | 11 | 11 |
| csa_rest_loop | 4 | 8 | 2 |
| shaper_loop | 4 | 8 | 3 |
| power | 1 | 5 | 5 |

## 3 Datasheet

*luzbin photon-counting channel* (doc/datasheet.rst) is the channel's
datasheet: the design and its input device, ports, operating conditions,
every row's result, the noise split, the gain over the corners, the chain
model and its parameters, the count-rate curves, the test mode with the
self-test sequencer and the tester procedure, the logic's implementation and
the layout. Its plots are drawn by tools/plots.py (`make plots`) from the
runs that the datasheet names.

## 4 Getting started

The tools the project needs are ngspice with XSPICE and d_cosim, Icarus
Verilog, OpenVAF, Magic, Netgen, KLayout with its Python module (named by
PYTHON_EXE), OpenROAD-flow-scripts with OpenROAD and Yosys (named by
FLOW_HOME), GNU make, Python 3 with NumPy and `signoff`, the sign-off tool
installed beside the kit. Only a run that ends SIGNOFF PASS is signed off.
PDK_ROOT must point at the kit. `make plots` also installs matplotlib from
PyPI into build/plots.

Two commands serve a new user on a fresh machine. The first compiles the logic
and runs the whole channel at typical through the sort bench, then prints the
four bin counts.

```
make typical
```

The second installs what is missing, draws the CSA, runs the project's own
tests and `signoff run` on every configuration in signoff/, and prints the
pending list, its wall time and its CPU time. It is what CI calls.

```
.ci/run
```

`make check` runs the same without the installation step.

## 5 Review and model runs

The runs asked for by the reviews, and the records too long for CI, are make
targets. Their results are recorded in *Design review findings* (doc/) and
in the datasheet. CI runs none of these targets, though it runs the flow
bench itself.

| target | run |
|---|---|
| review-op | operating point at tt, ss_cold and ff_cold, tail sources, vgf, x, the CSA rest level (schematic) |
| review-leakage | leakage sweep 0 to 10 nA, test mode with no leakage at 0.2 pF |
| review-noise | ENC at tt and ss_hot and its split by device, for the chosen input device and every other length tried (schematic) |
| loop | the CSA loop and the rest-level loop at every corner (schematic) |
| review-logic | the binning logic's testbench, with the pile-up sequence |
| review-headroom | the sort sequence at ss_cold and ss_hot with the CSA's saturation margins at its peak (schematic) |
| review-corners | the inject bench at every corner, the tail at 1 pF and ss_hot, the OTA and PZ-copy margins at ff_cold |
| noise-budget | the ENC split by device group at tt and ss_hot (schematic) |
| inject | each test charge once at tt over 30 mismatch samples |
| crossings | each block's shortest bench at four crossing corners, from benches/crossings.toml |
| model-corners | the chain model against the transistors at every corner, with the pulse waveforms |
| scurves | the tester's two passes, the dense reference S-curves and the trim step on eight model channels with offsets, at every corner |
| threshold4 | threshold 4's dense S-curve at tt with the noise on and off, and with half the comparator's lag |
| rate-curves | counts per bin against the input rate on the chain model at tt, with the dead-time fits |
| flow | the stock OpenROAD flow on the channel logic and on the sequencer, with the channel logic's die area and its power idle and at 5 Mcps, as the flow bench runs it |
| testmode-step | the testmode bench at ss_cold at its 2 ns step and at 1 ns, the record that sets its step (schematic) |
| plots | the datasheet's plots from the runs above |
| layout, layout-png | the CSA's GDS under build/layout, and its picture |

Design failures met so far, with their causes and fixes, are kept in
*Design failures* (doc/).

The drawn CSA is shown below (`make layout-png`, from the GDS of
`make layout`).

![CSA layout](doc/csa_layout.png)

## 6 Tests

`make check` runs the tests below before the sign-off run. Each fails on a
wrong answer and on a missing or garbled input.

| target | tests |
|---|---|
| logic | the binning logic's self-checking testbench, and the self-test bench and reset test of tools/logic_bench.py, in Icarus (tests/logic) |
| measure | the benches' measurement scripts (benches/measure) on decks with known answers (tests/cases/measure), and in tests/tools the bench time table, the noise split, the logic bench script with a stand-in sequencer of known unknown outputs, the flow script's report reading (tests/cases/flow), the chain model's fits, pulse trains, events and dead-time fits, and the production test procedure with S-curves from tests/cases/tester |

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

The table gives every row of the specification, from the .ci/run of commit
5459392 on a clean clone with an empty HOME, in which `signoff run
signoff/luzbin.toml` and `signoff run signoff/csa.toml` both ended SIGNOFF
PASS. The run of commit 099675c gave the same figures. The transistor rows
simulate the CSA extracted from its layout and the other blocks from their
schematics. The figure is the worst over the corners where the row runs, and
the margin is its distance to the limit as a share of the limit. No margin of a transistor or model row is
under 5 %. The count rows have no margin of their own, and the test_mode row's
is given on the 1 fC distance that the specification asks of each test charge.

| row | limit | worst figure | corner | margin | view | bench |
|---|---|---|---|---|---|---|
| enc | at most 300 e- | 182.1 e- | ss_hot | 39 % | extracted CSA | noise |
| enc_stretch (stretch) | at most 180 e- | 169.7 e- | tt | 6 % | extracted CSA | noise |
| tail | at most 2 % | 0.42 % | ff_cold | 79 % | extracted CSA | pulse |
| inl | at most 2 % | 0.20 % | ff_cold | 90 % | extracted CSA | linearity |
| offset_th1 to offset_th4 | sigma at most 0.4 fC | 0.21, 0.22, 0.19, 0.22 fC | tt, 30 samples | 45 % | extracted CSA | offset |
| csa_phase_margin | at least 55 deg | 76.8 deg at 0.2 pF | ss_hot | 40 % | extracted CSA | csa_loop, in both configurations |
| shaper_phase_margin | at least 55 deg | 96.0 deg | ff_cold | 75 % | extracted CSA | shaper_loop |
| startup | at most 50 us | 27.2 us | ss_cold | 46 % | extracted CSA | startup |
| sort_typical | 0 hits | 0 hits | tt | count row | extracted CSA | sort |
| sort | 0 hits | 0 hits | every corner | count row | extracted CSA | sort |
| test_mode | 0 injections | 0 injections, nearest charge 1.34 fC from a threshold | ss_cold, ff_cold | 34 % on the 1 fC distance | extracted CSA | testmode |
| power | at most 1 mW | 0.848 mW | tt | 15 % | extracted CSA | power |
| model_peak | at most 3 % | 0.78 % | ff_cold | 74 % | model against the extracted CSA | model |
| rate_stretch (stretch) | 0 double counts at 5 Mcps | 0 of 1000 arrivals | tt | count row | model | rate |
| logic_bench | 0 failures | 0 | no corner | count row | RTL in Icarus | logic |
| logic_checks | at least 16 checks | 281 | no corner | count row | RTL in Icarus | logic |
| logic_reset | 0 unknown outputs | 0 | no corner | count row | RTL in Icarus | logic |
| flow_violations | 0 | 0 | slow and fast | count row | routed logic | flow |
| flow_setup | at least 0 ns | +1.295 ns | ss, -40 C, 1.60 V, 5 % derate | 13 % of the 10 ns period | routed logic | flow |
| flow_hold | at least 0 ns | +0.141 ns | ff, -40 C, 1.95 V, 5 % derate | 1.4 % of the period | routed logic | flow |
| drc, lvs, pex of the CSA | no error | no violation, 61 devices and 10 ports matched, 1394 fF of wiring | | pass or fail | drawn CSA | signoff/csa.toml |

The one margin under 5 % is hold. The flow repairs hold only until every
path has its 0.1 ns HOLD_SLACK_MARGIN at the fast corner, and the worst path
is left 0.141 ns clear, on top of the 0.05 ns hold uncertainty in the
constraints.

The planted faults are caught in the same run: fault_pz_copies and
fault_ci_area by the tail row at every corner (3.1 to 3.6 % and 7.2 to
30.9 % of the peak), fault_binning by logic_bench (6 failed checks), and
fault_cap_array by lvs of the drawn CSA.

The chain model, its S-curves and count-rate curves, the tester procedure's
results on them and the gain over the corners are in the datasheet
(section 3). signoff/pending, which .ci/run prints, holds one row: the tester's two threshold-4 misses on the model (datasheet, section 9.5), which gate no specification row.

### 2.1 CI time

.ci/run of commit 5459392 took 20.5 min of wall time on 8 cores and 118 min
of CPU time, 1214 s of it in the two sign-off runs. The run of commit 099675c
took 17.4 min and 100 min of CPU on the same machine. The deck benches' times
of the later run are listed below, as `make check` prints them. The command
benches (model, rate, logic and flow) keep no run deck, so the table leaves
them out. In the run of 099675c the flow bench took 2.6 min on 2 cores and each model
run 2 to 3 min, by their logs' times.

| bench | runs | total (s) | longest (s) |
|---|---|---|---|
| testmode | 4 | 3782 | 972 |
| sort | 4 | 959 | 246 |
| offset | 30 | 646 | 27 |
| linearity | 4 | 313 | 79 |
| noise | 4 | 88 | 26 |
| pulse | 4 | 88 | 24 |
| startup | 4 | 86 | 22 |
| csa_loop (drawn CSA) | 12 | 26 | 4 |
| csa_loop (channel) | 12 | 19 | 2 |
| shaper_loop | 4 | 6 | 2 |
| power | 1 | 4 | 4 |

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
| scurves | the threshold S-curves through the self-test sequencer on the chain model, and the tester procedure on them, at every corner |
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

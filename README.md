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
 in ───────────┴──[ CSA ]── csa ──[ PZ + shaper ]── sh ──[ comparators 1..4 ]── hit[4:1] ──[ binning ]── count1..4
 sensor 0.5 pF     M_f, Cf, keeper                                                        (SystemVerilog)
 1 nA leakage
```

The blocks and their files are listed below.

| block | file | contents |
|---|---|---|
| CSA | circuits/csa.spice, layout/csa.py | NMOS input, folded cascode, Cf, C_inj, M_f and its replica bias, rest-level OTA, keeper, compensation, filtered bias |
| shaper | circuits/shaper.spice | 12 M_f copies, C_pz, R_s, lvt OTA, R_i, C_i, filtered bias |
| thresholds | circuits/thresholds.spice | 32 res_high_po units, taps at 3, 9, 16 and 25 |
| comparator | circuits/comparator.spice | lvt preamplifier, hysteresis stage, output inverter |
| injector | circuits/injector.spice | switches and driver of the C_inj plate |
| channel | circuits/channel.spice | the blocks above, four comparators |
| binning | rtl/luzbin_binning.sv | per-event bin counters, held in reset until released, with a synchronous clear |
| self-test | rtl/luzbin_selftest.sv | start synchroniser, strobe sequencer for the injector, the binning logic |

## 2 Results

The table gives every row of the specification that has a bench, from the
.ci/run of commit 3ceff53 (section 2.1), which printed them in `signoff run
signoff/luzbin.toml` and `signoff run signoff/csa.toml`. Every figure is
taken with the CSA extracted from its layout and the other blocks from their
schematics. The figure is the worst over the corners where the row runs, and
the margin is its distance to the limit as a share of the limit. No margin
is under 5 %. The count rows have no margin of their own, and the test_mode
row's is given on the 1 fC distance that the specification asks of each test
charge.

| row | limit | worst figure | corner | margin | run |
|---|---|---|---|---|---|
| enc | at most 300 e- | 182.1 e- | ss_hot | 39 % | noise |
| enc_stretch (stretch) | at most 180 e- | 169.7 e- | tt | 6 % | noise |
| tail | at most 2 % | 0.42 % | ff_cold | 79 % | pulse |
| inl | at most 2 % | 0.20 % | ff_cold | 90 % | linearity |
| offset_th1 to offset_th4 | sigma at most 0.4 fC | 0.21, 0.22, 0.19, 0.22 fC | tt, 30 samples | 45 % | offset |
| csa_phase_margin | at least 55 deg | 76.8 deg at 0.2 pF | ss_hot | 40 % | csa_loop, in both configurations |
| shaper_phase_margin | at least 55 deg | 96.0 deg | ff_cold | 75 % | shaper_loop |
| startup | at most 50 us | 27.2 us | ss_cold | 46 % | startup |
| sort_typical | 0 hits | 0 hits | tt | count row | sort |
| sort | 0 hits | 0 hits | every corner | count row | sort |
| test_mode | 0 injections | 0 injections, nearest charge 1.34 fC from a threshold | ss_cold, ff_cold | 34 % on the 1 fC distance | testmode |
| power | at most 1 mW | 0.848 mW | tt | 15 % | power |
| drc, lvs, pex of the CSA | no error | no violation in either deck, 61 devices and 10 ports matched, 1394 fF of wiring | | | signoff/csa.toml |

Both planted faults are caught in the same run: fault_pz_copies by the
tail row (3.6 % at ss_cold) and fault_cap_array by lvs of the drawn CSA.

Over the four corners the gain from a sensor hit runs from 17.67 mV/fC
(ss_hot) to 22.04 mV/fC (ff_cold) around 19.82 mV/fC at tt, and the gain from
a test charge from 19.51 mV/fC (ff_cold) to 21.33 mV/fC (ss_cold) around
20.37 mV/fC (`make review-corners` at commit c0f1016, CSA extracted). The test gain moves less, because C_inj
is a unit of the same array as Cf. Each test charge is referred to the input
through the sensor gain of its own run, and the nearest of 2.9, 6.0, 10.0 and
15.0 fC stays 1.34 fC from every threshold at every corner.

The stretch row enc_stretch is met at tt. At ss_hot the ENC is 176.4 e- on
the schematic (`make noise-budget` at commit c0f1016) and 182.1 e-
extracted, over the 180 e- stretch figure, which no row judges there. The ENC split by device group
(`make noise-budget`), the runs of every review finding and the corner
crossings are recorded in *Design review findings*. The logic rows
(logic_bench, logic_checks, logic_reset) have their bench in section 5 but no
CI run yet. The model, count-rate and flow rows have no bench yet. They are
listed with their reasons in signoff/pending, which .ci/run prints.

### 2.1 CI time

.ci/run of commit 3ceff53 on a clean clone with an empty HOME took 19.8 min
of wall time on 8 cores and 104 min of CPU time, 1185 s of the wall time in
the two sign-off runs. The drawn CSA's run ended SIGNOFF PASS and the
channel's SIGNOFF OPEN, with every open item in signoff/pending. Its bench
times are listed below, as `make check` prints them.

| bench | runs | total (s) | longest (s) |
|---|---|---|---|
| testmode | 4 | 3845 | 974 |
| sort | 4 | 973 | 251 |
| offset | 30 | 680 | 28 |
| linearity | 4 | 321 | 83 |
| startup | 4 | 88 | 24 |
| pulse | 4 | 86 | 23 |
| noise | 4 | 81 | 22 |
| csa_loop (drawn CSA) | 12 | 20 | 3 |
| csa_loop (channel) | 12 | 18 | 2 |
| shaper_loop | 4 | 7 | 2 |
| power | 1 | 4 | 4 |

The testmode bench simulates 166.5 us, against 222 us before its injections
were spaced by the CSA's measured return, but each time step costs more with
the extracted CSA, whose 155 devices (one for each finger) and 232 wiring
capacitors replace the schematic's 61 devices. The testmode runs remain the
longest part of CI.

## 3 Getting started

The tools the project needs are ngspice with XSPICE and d_cosim, Icarus
Verilog, Magic, Netgen, KLayout with its Python module (named by
PYTHON_EXE), GNU make, Python 3 and `signoff`, the sign-off tool installed
beside the kit. Only a run that ends SIGNOFF PASS is signed off. PDK_ROOT must point at
the kit.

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

## 4 Input device

The CSA input is one nfet_01v8 of W = 80 um and L = 0.5 um in eight fingers,
at I_d = 208 uA and g_m/I_d = 15.9 /V (`make review-op` at tt, schematic).
Capacitive matching at constant current, as set out in "Capacitive matching
for MOSFET charge-sensitive preamplifiers with constant current" (equation 3
and the weak-inversion bound after it), gives the white-noise width
C_det/(3 C_ox L) = 40 um for 0.5 pF and C_ox = 8.33 fF/um². The 1/f noise is
matched at three times that width, and at this length the 1/f line is the
larger of the two (91 and 78 e- at tt in the noise split), so the width lies
between them. The weak-inversion boundary W_wi = 2 L I_d/((3kT/q)² mu C_ox)
is 130 um at 208 uA, so the device stays in moderate inversion. At
L = 0.15 um the boundary would bind at 39 um and the gate would keep under a
fifth of the area, which raises the 1/f noise (`make review-noise`).

## 5 Self-test sequencer

The sequencer drives the injector for a production test of the channel. On a
start command it clears the four bin counters and fires N injection strobes,
one every `spacing` cycles of clk, each high for `width` cycles. It leaves one
more period empty, so that the event of the last strobe is binned, and then
raises done. done and the counts are held until the next command. The binning
logic counts at all times, so sensor hits are counted outside a sequence, and
any that arrive during a sequence add to its counts.

The sequencer clears the counters through the synchronous clear input of the
binning logic, which the transistor benches tie low (benches/binning.spice).
With that input, `make typical` at commit b334693 still counted two hits in
each bin of the sort bench, with none misbinned.

The ports are listed below. Every output comes from a flop, and inject in
particular, because a glitch on it would inject charge.

| port | direction | bits | function |
|---|---|---|---|
| clk | in | 1 | 100 MHz clock |
| rst_n | in | 1 | reset, asserted low at once and released on clk |
| start | in | 1 | command, taken on its rising edge |
| pulses | in | 8 | strobes in a sequence (N, up to 255) |
| spacing | in | 16 | clk cycles from one strobe's rise to the next (S) |
| width | in | 16 | clk cycles that a strobe is high (W) |
| hit | in | 4 | comparator outputs hit[4:1] |
| inject | out | 1 | injector strobe |
| busy | out | 1 | high during a sequence |
| done | out | 1 | high from the end of a sequence until the next command |
| count1 to count4 | out | 16 each | hits counted in each bin, saturating |

start passes a two-stage synchroniser and an edge detector, so it must be low
for two clk periods and then high for two. The sequence starts on edge L, the
third rising clk edge after start rises, or the fourth when start rises too
close to the first for its setup time. pulses, spacing and width are taken
on that edge and may change during the sequence. The timing of a sequence is
given below in rising clk edges.

| event | edge |
|---|---|
| counters cleared, busy rises, done falls, first strobe rises | L |
| strobe k rises, for k = 1 to N | L + (k - 1) S |
| strobe falls | its rise + the lesser of W and S - 1 |
| busy falls, done rises | L + (N + 1) S |

S must let the channel return to its baseline after each strobe, or the
events pile up. On the transistor channel the testmode bench holds each strobe
for 1 us and spaces the strobes 6 to 9 us apart (W = 100, S = 600 to 900),
because the CSA must also return after the release edge.

The settings outside normal use behave as follows.

| setting | behaviour |
|---|---|
| N = 0 | the counters are cleared and done rises on edge L, with no strobe, and busy stays low |
| W at or above S | the strobe is held for S - 1 cycles, so that it falls before the next one rises |
| W = 0 | no strobe is fired, and the sequence still takes (N + 1) S cycles, in which the sensor alone is counted |
| S = 0 or 1 | no strobe is fired, and S = 0 counts as 1 |
| start while busy | ignored |
| start high through reset | not a command, since start must be seen low first |
| rst_n low | inject, busy and done drop at once and the counts go to zero, and the sequencer is idle after release |

The logic bench (`signoff sim signoff/luzbin.toml logic`, tools/logic_bench.py)
compiles the logic with two testbenches in Icarus. The self-checking bench
(tests/logic/selftest_tb.sv) drives a behavioural chain model
(tests/logic/chain_model.sv), in which each strobe's rising edge puts a test
charge on a CR-RC pulse, pulses pile up by summing, and each comparator has
hysteresis and a delay. Its figures are the typical ones of the transistor
channel, listed below. The release edge's charge, which has the other
polarity, is not modelled.

| parameter | value |
|---|---|
| gain from a test charge | 20.37 mV/fC |
| gain from a sensor hit | 19.82 mV/fC |
| shaping time of v(t) = G Q (t/tau) exp(1 - t/tau) | 32 ns |
| threshold depths below the baseline | 30, 90, 160, 250 mV |
| hysteresis | 10 mV |
| comparator delay | 15 ns |

The bench checks the model's pulse against its equation, then runs 16 strobes
of each test charge (2.9, 6.0, 10.0 and 15.0 fC), 1 and 255 strobes, two
strobes 50 ns apart and a strobe with a sensor hit 20 ns later (each one
event), start while busy, every setting of the table above, and reset during
a strobe and while done. The counts are compared with the bins that the
charges give and with a scoreboard of the model's hits. The reset test
(tests/logic/reset_tb.sv) counts the output bits that are ever x or z during
and after three resets, the last with start, hit and the settings unknown.
At commit 22ebb4b the bench printed failures = 0 and checks = 281, and the
reset test reset_unknowns = 0, in 5 s of wall time.

The planted fault fault_binning (tests/faults/binning.patch) drops !seen[4]
from the bin 3 select. Applied to a copy of commit 22ebb4b, it gave
failures = 6, since every 15.0 fC event was counted in bin 3 as well. The
faults check of `signoff run`, which plants every fault, was not run.

## 6 Review runs

The runs asked for by the reviews are make targets, and their results are
recorded in *Design review findings* (doc/). CI runs none of them.

| target | run |
|---|---|
| review-op | operating point at tt, ss_cold and ff_cold, tail sources, vgf, the CSA rest level (schematic) |
| review-leakage | leakage sweep 0 to 10 nA, test mode with no leakage at 0.2 pF |
| review-noise | noise bench at L = 0.5 um and at L = 0.15 um (schematic) |
| review-logic | the logic testbench, with the pile-up sequence |
| review-headroom | the sort sequence at ss_cold and ss_hot with the CSA's saturation margins at its peak (schematic) |
| review-corners | the inject bench at every corner, the tail at 1 pF and ss_hot, the OTA and PZ-copy margins at ff_cold |
| noise-budget | the ENC split by device group at tt and ss_hot (schematic) |
| inject | each test charge once at tt over 30 mismatch samples |
| crossings | each block's shortest bench at four crossing corners, from benches/crossings.toml |
| layout, layout-png | the CSA's GDS under build/layout, and the picture below |

Design failures met so far, with their causes and fixes, are kept in
*Design failures* (doc/).

The drawn CSA is shown below (`make layout-png`, from the GDS of
`make layout`).

![CSA layout](doc/csa_layout.png)

## 7 Tests

`make check` runs the tests below before the sign-off run. Each fails on a
wrong answer and on a missing or garbled input.

| target | tests |
|---|---|
| logic | the binning logic's self-checking testbench, and the self-test bench and reset test of tools/logic_bench.py, in Icarus (tests/logic) |
| measure | the benches' measurement scripts (benches/measure) on decks with known answers (tests/cases/measure), the bench time table, the logic bench script with a stand-in sequencer of known unknown outputs, and the production test procedure with S-curves from tests/cases/tester (tests/tools) |

## 8 Production test

The production tester measures the four thresholds, their noise and the gain
of each channel through the charge injector, with tools/tester.py. Each step
of the test sets test_lo to test_hi - Q/C_inj (test_hi = 1.2 V,
C_inj = 53.05 fF) and fires N injections, and the tester reads the four bin
counts. The fraction of injections at or above threshold k,
(count_k + ... + count_4)/N, is fitted by binomial maximum likelihood to
Phi((Q - mu)/sigma). The 50 % point mu is the threshold in fC, and sigma,
converted to electrons, is its noise. The gain and offset are the straight
line depth = gain x threshold + offset through the four thresholds, where
the depths are (vth_hi - vth_lo) x tap / 32, that is 30, 90, 160 and 250 mV.

The procedure has been run on generated S-curves only (tests/cases/tester).
No bench of the channel produces an S-curve yet.

### 8.1 Commands

The three commands of tools/tester.py are listed below. Every command exits
with status 1 and a message on an input it cannot use, for example a
missing file, a wrong header, a non-numeric field or a count above N.

| command | reads | writes |
|---|---|---|
| `plan [--gain 20.37] [--injections 100] [--step 0.01] [--span 1.5] [--output FILE]` | the taps and references (`--taps`, `--vth-hi`, `--vth-lo`) or the depths (`--depths`) | the steps as CSV, `charge_fc,test_lo_v,injections` |
| `analyse SCURVE` | CSV with the header `charge_fc,injections,count1,count2,count3,count4`, where lines starting with # are comments | `name = number` lines for th1_fc, noise1_e to th4_fc, noise4_e, noise_worst_e, gain_mv_fc and offset_mv |
| `compare RESULTS [--expected FILE] [--expect NAME=VALUE]` | the output of analyse, and expected values by result name from a JSON object or the command line | each difference, with exit status 1 when one is outside its tolerance |

The plan spans 1.5 fC either side of each expected threshold, which holds
threshold 4 over the corner spread of the test gain (19.5 to 21.3 mV/fC) with
four sigma of an untrimmed threshold offset. Its step must not exceed the
width of the quietest channel (170 e-, 0.027 fC). The analysis refuses a
curve that never crosses 50 %, a curve with fewer than two charges strictly
between 0 and 100 % (a step too coarse to resolve the width) and a curve that
falls with charge.

### 8.2 Tolerances

The default tolerances of compare are given below. At the plan's defaults
one S-curve gives its threshold to 0.0013 fC and its noise to 4 % (one
standard error).

| quantity | default tolerance | option |
|---|---|---|
| each threshold | 0.05 fC | `--threshold-tolerance` |
| gain | 2 % | `--gain-tolerance` |
| each noise | 20 % | `--noise-tolerance` |

The noise tolerance is five standard errors of one fit and about three times
the ENC's spread over the corners (170 to 182 e-). The threshold and gain tolerances are tighter
than an untrimmed threshold offset (0.2 fC sigma) and the corner spread of
the test gain (-4 to +5 %), so they hold against values expected of the same
channel and corner, not against nominal values.

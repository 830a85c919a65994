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
| binning | rtl/luzbin_binning.sv | per-event bin counters, held in reset until released |

## 2 Results

The table gives every row of the specification that has a bench. Every
figure is from the schematic and was printed by `signoff run
signoff/luzbin.toml` in the .ci/run of section 2.1. The corner given is the
worst of those where the row runs.

| row | limit | figure | corner | bench |
|---|---|---|---|---|
| enc | at most 300 e- | 298 e- | ss_hot | noise |
| enc_stretch | at most 180 e- | 274 e-, missed | tt | noise |
| tail | at most 2 % | 1.96 % | ss_hot | pulse |
| inl | at most 2 % | 0.22 % | ff_cold | linearity |
| offset_th1 to offset_th4 | sigma at most 0.4 fC | 0.19, 0.22, 0.21, 0.23 fC | tt, 30 samples | offset |
| csa_phase_margin | at least 55 deg | 72 deg at 0.2 pF | ss_hot | csa_loop |
| shaper_phase_margin | at least 55 deg | 97 deg | ss_cold | shaper_loop |
| startup | at most 50 us | 18.5 us | ss_cold | startup |
| sort_typical | 0 hits | 0 hits | tt | sort |
| sort | 0 hits | 1 hit, missed | ss_cold | sort |
| test_mode | 0 injections | 0 injections | every corner | testmode |
| power | at most 1 mW | 0.59 mW | tt | power |

The model, count-rate, self-test and flow rows have no bench yet. They and
every row still missed are listed, with their best figure and reason, in
signoff/pending, which .ci/run prints.

The sort bench at tt counts two hits in each bin (`make typical`). At ss_cold
it counts one 16 fC hit in bin 3, because the CSA output piles up from a
higher rest level. The test peaks give 20.4 mV/fC at tt against 19.7 mV/fC
from the sensor in the linearity bench, and the nearest test peak comes
1.03 fC from a threshold at tt but 0.86 fC at ss_cold, under the 1 fC that
the test_mode row asks. Both are open in the pending list.

### 2.1 CI time

.ci/run of commit b09f03a on a clean clone with an empty HOME took 12.6 min
of wall time on 8 cores, 754 s of it in the sign-off run, and ended SIGNOFF
OPEN with every open item in signoff/pending. Its bench times are listed
below, as `make check` prints them.

| bench | runs | total (s) | longest (s) |
|---|---|---|---|
| testmode | 4 | 2611 | 666 |
| sort | 4 | 451 | 115 |
| offset | 30 | 355 | 14 |
| linearity | 4 | 170 | 44 |
| pulse | 4 | 43 | 12 |
| startup | 4 | 43 | 11 |
| noise | 4 | 41 | 11 |
| csa_loop | 12 | 14 | 2 |
| shaper_loop | 4 | 4 | 1 |
| power | 1 | 2 | 2 |

## 3 Getting started

The tools the project needs are ngspice with XSPICE and d_cosim, Icarus
Verilog, GNU make, Python 3 and `signoff`, the sign-off tool installed beside
the kit. Only a run that ends SIGNOFF PASS is signed off. PDK_ROOT must point at
the kit.

Two commands serve a new user on a fresh machine. The first compiles the logic
and runs the whole channel at typical through the sort bench, then prints the
four bin counts.

```
make typical
```

The second installs what is missing, runs `signoff run` on every
configuration in signoff/ and the project's own tests, prints the pending list
and its wall time. It is what CI calls.

```
.ci/run
```

`make check` runs the same without the installation step.

## 4 Input device

The CSA input is one nfet_01v8 of W = 40 um and L = 0.5 um in four fingers, at
I_d = 131 uA and g_m/I_d = 14.9 /V (review_op bench at tt, schematic).
Capacitive matching at constant current, as set out in "Capacitive matching
for MOSFET charge-sensitive preamplifiers with constant current" (equation 3
and the weak-inversion bound after it), gives two limits at this length. The
matched width C_det/(3 C_ox L) is 40 um for 0.5 pF and C_ox = 8.33 fF/um². The
weak-inversion boundary W_wi = 2 L I_d/((3kT/q)² mu C_ox) is 82 um at 131 uA.
Capacitive matching binds, since the matched width is the smaller of the two.
At L = 0.15 um the boundary would bind at 25 um and the gate would keep a
fifth of the matched area, which raises the 1/f noise.

## 5 Review runs

The runs asked for by the plan review are make targets, and their results
are recorded in doc/design_review.rst.

| target | run |
|---|---|
| review-op | operating point at tt and ss_cold, tail sources, vgf and the bias sink |
| review-leakage | leakage sweep 0 to 10 nA, test mode with no leakage at 0.2 pF |
| review-noise | noise bench at L = 0.5 um and at L = 0.15 um |
| review-logic | the logic testbench, with the pile-up sequence |

Design failures met so far, with their causes and fixes, are kept in
doc/failures.rst.

## 6 Tests

`make check` runs the tests below before the sign-off run. Each fails on a
wrong answer and on a missing or garbled input.

| target | tests |
|---|---|
| logic | the binning logic's self-checking testbench in Icarus (tests/logic) |
| measure | the benches' measurement scripts (benches/measure) on decks with known answers (tests/cases/measure), and the bench time table (tests/tools) |

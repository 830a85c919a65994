.. ---------------------------------------------------------------------------
.. datasheet.rst  luzbin photon-counting channel datasheet
.. ---------------------------------------------------------------------------

luzbin photon-counting channel
==============================

1. Design
---------

luzbin is one readout channel of a photon-counting CT detector pixel in
SKY130. The detector, 0.5 pF with 1 nA of leakage, feeds a charge-sensitive
amplifier (CSA) whose feedback transistor M_f resets it continuously and
sinks the leakage. Twelve copies of M_f and a C_pz of 24 capacitor units,
placed in the CSA beside M_f and Cf, cancel the CSA's tail at node x, and a
CR-RC shaper built on one OTA starts at R_s. Four comparators
with hysteresis compare the shaper output against the taps of a res_high_po
string, and the binning logic counts each hit once, in the bin of the highest
threshold that it crossed. A charge injector and a self-test sequencer let a
production tester measure every channel's gain, thresholds and noise.

Hits are electrons, so the CSA output steps up and the shaper output pulses
down from its baseline near 0.70 V. Comparator k's output hit[k] is high
while the shaper output is below tap k.

The blocks are listed below. Every analog block is a transistor-level SPICE
subcircuit. The CSA is drawn, and every channel bench simulates its extracted
netlist with the schematics of the other blocks, which carry estimated wire
loads.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - block
     - source
     - contents
   * - CSA
     - circuits/csa.spice, layout/csa.py
     - NMOS input, folded cascode, Cf (two units), C_inj (one unit), M_f and
       its replica bias, the pole-zero network (12 M_f copies, C_pz of 24
       units), rest-level OTA, keeper, compensation, filtered bias
   * - shaper
     - circuits/shaper.spice
     - R_s, lvt OTA, R_i, C_i, filtered bias
   * - thresholds
     - circuits/thresholds.spice
     - 32 res_high_po units, taps 3, 9, 16 and 25
   * - comparator
     - circuits/comparator.spice
     - lvt preamplifier, 5-bit offset trim, hysteresis stage, output
       inverter
   * - injector
     - circuits/injector.spice
     - switches and driver of the C_inj plate
   * - binning
     - rtl/luzbin_binning.sv, rtl/luzbin_clock_gate.sv
     - per-event bin counters with a synchronous clear, each clock gated
       with a sky130_fd_sc_hd__dlclkp cell
   * - self-test
     - rtl/luzbin_selftest.sv
     - injection sequencer at the array's edge, one for all channels, which
       clears and reads a channel's counters
   * - chain model
     - models/luzbin_chain.va
     - CSA, pole-zero network, shaper and comparators as continuous-time
       equations

1.1 Input device
^^^^^^^^^^^^^^^^

The CSA input is one nfet_01v8 of W = 71.44 um and L = 0.28 um in eight
fingers at I_d = 208 uA, with g_m/I_d = 17.95 /V at tt (``signoff sim`` of
review_op at tt, schematic, commit 5687b6f). Capacitive matching at constant
current ("Capacitive matching for MOSFET charge-sensitive preamplifiers with
constant current", equation 3 and the weak-inversion bound after it) sets
W = min(C_det/(3 C_ox L), W_wi). The table below gives both limits at the
chosen length and current, with C_ox = 8.32 fF/um² from the tt model's
toxe and epsrox, and mu the model bin's u0 corrected for this length and
finger width (0.0215 m²/Vs).

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - limit
     - expression
     - value
   * - capacitive matching
     - W = C_det / (3 C_ox L)
     - 71.5 um
   * - weak-inversion boundary
     - W_wi = 2 L I_d / ((3kT/q)² mu C_ox)
     - 108 um at 208 uA

Capacitive matching binds, since it is the smaller of the two, and the device
is drawn at that width. The length was chosen on the noise bench from 0.28
to 0.5 um, each at its capacitive-matching width, and the shortest gave the
lowest ENC (161.0 e- at tt against 180.3 e- at 0.5 um). Every length tried,
0.15 um at its weak-inversion width among them, is recorded with its ENC in
the design review (section 2.3).

1.2 Rest level
^^^^^^^^^^^^^^

Without a loop of its own, the CSA output rests wherever M_f's gate drive
for the leakage puts it, which was 1.17 V at ss_cold on the first cut
("luzbin plan review", R14). A small lvt OTA
compares the 6:11 divider's tap (xdiv) with vref and drives the CSA's
internal node vx through a PMOS follower, so the output rests near 1.02 V at
every corner. The dominant pole of that loop is the 15 um MIM plate on the
OTA's output. The CSA brings the tap and the OTA's input out as xdiv and
xfb, tied in the channel, so that the loop bench can open the loop between
them with a Middlebrook probe. Its phase margin is listed below, with a unity
gain near 3 MHz, on the schematic (``make loop`` at commit 5687b6f) and on
the extracted CSA (CI run of section 4).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - phase margin, schematic (deg)
     - 68.0
     - 66.4
     - 67.6
     - 68.9
   * - phase margin, extracted (deg)
     - 65.6
     - 64.1
     - 65.4
     - 66.3

A project row holds that margin at 55 degrees or more on the extracted CSA
at every corner (csa_rest_phase_margin, section 4).

2. Ports
--------

The channel's ports are listed below. Bias currents and references come from
the bench through a real source impedance.

.. list-table::
   :header-rows: 1
   :widths: 18 14 20 48

   * - port
     - direction
     - nominal
     - function
   * - vdd, vss
     - supply
     - 1.8 V, 0 V
     - supply, 1.7 to 1.9 V
   * - in
     - input
     - about 0.6 V
     - detector, electrons in
   * - ib_csa
     - bias
     - 10 uA
     - CSA input branch reference
   * - ib_sh, ib_cmp
     - bias
     - 5 uA each
     - shaper OTA and comparator references
   * - ib_fb
     - bias
     - 10 nA
     - M_f replica and keeper. Start-up needs it free of capacitance
       beyond its wiring (section 4).
   * - vth_hi, vth_lo
     - reference
     - 0.70 V, 0.38 V
     - baseline and the ends of the threshold string
   * - test_hi, test_lo
     - reference
     - 1.2 V, programmed
     - injection levels, Q = C_inj (test_hi - test_lo)
   * - inject
     - digital in
     - 0 or vdd
     - injection strobe, from the self-test sequencer
   * - hit[4:1]
     - digital out
     - 0 or vdd
     - high while the shaper output is below tap k
   * - trimk_0 to trimk_4
     - digital in
     - 0 or vdd
     - comparator k's trim code from the configuration register, offset
       binary, trimk_4 the MSB, code 16 at reset

3. Operating conditions
-----------------------

Every row of section 4 is judged at the four corners below, which span the
supply and temperature range with the process and the passives at their
ends.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - corner
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.7 V
     - 0 C
     - high
   * - ss_hot
     - ss
     - 1.7 V
     - 70 C
     - high
   * - ff_cold
     - ff
     - 1.9 V
     - 0 C
     - low

The detector is 0.5 pF with 1 nA of leakage. The logic runs from a 100 MHz
clock. Each block's shortest bench was also run at four crossings of these
ranges (slow and cold at 1.7 V, fast and hot at 1.7 V, passives against
transistors, ``make crossings``), as recorded in *Design review findings*.

4. Results
----------

Every row of the specification and every project row is listed below with
its worst figure over the corners where it runs, from the .ci/run of commit
d17d8b7 on a clean clone with an empty HOME, which ended SIGNOFF PASS for
both configurations (``signoff run signoff/luzbin.toml`` and ``signoff run
signoff/csa.toml``). The margin is the distance to the limit as a share of
the limit. The test_mode, test_distance and test_distance_ff_hot rows are
from ``signoff sim`` of the testmode and test_distance benches at commit
ac10238, which set the test charges of section 9. The transistor rows
simulate the extracted CSA with the schematics of the other blocks. Stretch
rows are printed and gate nothing, and project rows and goals are the
project's own, beyond the specification.

.. list-table::
   :header-rows: 1
   :widths: 16 14 22 10 14 12 12

   * - row
     - limit
     - worst figure
     - margin
     - corner
     - view
     - bench
   * - enc
     - at most 300 e-
     - 180.5 e-
     - 40 %
     - ss_hot
     - extracted CSA
     - noise
   * - enc_stretch (stretch)
     - at most 180 e-
     - 168.4 e-
     - 6 %
     - tt
     - extracted CSA
     - noise
   * - tail
     - at most 2 %
     - 0.97 %
     - 52 %
     - ss_hot
     - extracted CSA
     - pulse
   * - inl
     - at most 2 %
     - 0.32 %
     - 84 %
     - ff_cold
     - extracted CSA
     - linearity
   * - offset_th1 to offset_th4
     - sigma at most 0.4 fC
     - 0.23, 0.22, 0.20, 0.22 fC
     - 43 %
     - tt, 30 samples
     - extracted CSA
     - offset
   * - csa_phase_margin
     - at least 55 deg
     - 78.5 deg at 0.2 pF
     - 43 %
     - ss_hot
     - extracted CSA
     - csa_loop, in both configurations
   * - shaper_phase_margin
     - at least 55 deg
     - 99.2 deg
     - 80 %
     - ff_cold
     - extracted CSA
     - shaper_loop
   * - startup
     - at most 50 us
     - 26.5 us
     - 47 %
     - ss_hot
     - extracted CSA
     - startup, under the conditions below the table
   * - sort_typical
     - 0 hits
     - 0 hits
     - count row
     - tt
     - extracted CSA
     - sort
   * - sort
     - 0 hits
     - 0 hits
     - count row
     - every corner
     - extracted CSA
     - sort
   * - test_mode
     - 0 injections
     - 0 injections
     - count row
     - every corner
     - extracted CSA
     - testmode, with the sequencer in d_cosim
   * - power
     - at most 1 mW
     - 0.848 mW
     - 15 %
     - tt
     - extracted CSA
     - power
   * - model_peak
     - at most 3 %
     - 0.67 %
     - 78 %
     - ff_cold
     - model against the extracted CSA
     - model
   * - rate_stretch (stretch)
     - 0 double counts at 5 Mcps
     - 0 of 1000 arrivals
     - count row
     - tt
     - model
     - rate
   * - logic_bench
     - 0 failures
     - 0
     - count row
     - no corner
     - RTL in Icarus
     - logic
   * - logic_checks
     - at least 16 checks
     - 926
     - count row
     - no corner
     - RTL in Icarus
     - logic
   * - logic_reset
     - 0 unknown outputs
     - 0
     - count row
     - no corner
     - RTL in Icarus
     - logic
   * - flow_violations
     - 0
     - 0
     - count row
     - slow and fast
     - routed logic
     - flow
   * - flow_setup
     - at least 0 ns
     - +1.017 ns
     - 10 % of the 10 ns period
     - ss, -40 C, 1.60 V, 5 % derate
     - routed channel logic
     - flow
   * - flow_hold
     - at least 0 ns
     - +0.066 ns
     - 0.7 % of the period
     - ff, -40 C, 1.95 V, 5 % derate
     - routed sequencer
     - flow
   * - drc, lvs, pex of the CSA
     - no error
     - no violation, 97 devices and 12 ports matched, 1522 fF of wiring
     - pass or fail
     - 
     - drawn CSA
     - signoff/csa.toml
   * - tail_mismatch (project)
     - at most 2 % for every sample
     - 1.29 %
     - 36 %
     - tt, 30 samples
     - extracted CSA
     - pulse
   * - csa_rest_phase_margin (project)
     - at least 55 deg
     - 64.1 deg
     - 16 %
     - ss_cold
     - extracted CSA
     - csa_rest_loop
   * - model_pileup (project)
     - at most 2 %
     - 0.62 %
     - 69 %
     - ss_hot
     - model against the extracted CSA
     - model
   * - test_distance (project)
     - at least 1 fC
     - 1.32 fC
     - 32 %
     - ss_cold
     - extracted CSA
     - test_distance
   * - test_distance_ff_hot (project)
     - at least 1 fC
     - 1.31 fC
     - 31 %
     - ff, 1.7 V, 70 C, passives low
     - extracted CSA
     - test_distance
   * - trim_reach (project)
     - at least 0.83 fC each side of code 16
     - 0.865 fC
     - 4.2 %
     - ff_cold
     - extracted CSA
     - trim_sweep
   * - trim_dnl (project)
     - DNL at least -0.5 LSB
     - -0.31 LSB
     - 38 %
     - ss_cold
     - extracted CSA
     - trim_sweep
   * - trim_lsb (stretch)
     - no limit
     - 0.071 fC, 0.058 to 0.089 fC over the four comparators
     - no limit
     - tt
     - extracted CSA
     - trim_sweep
   * - trim_carry (project)
     - step 15 to 16 at least 0 LSB
     - +0.38 LSB
     - 0.38 LSB
     - tt, 30 samples
     - extracted CSA
     - trim
   * - trimmed_th1 to trimmed_th4 (project)
     - sigma at most 0.05 fC
     - 0.024, 0.031, 0.027, 0.018 fC
     - 39 %
     - tt, 30 samples
     - extracted CSA
     - trim
   * - trimmed_th1_miss to trimmed_th4_miss (stretch)
     - at most 0.1 fC for every sample
     - 0.047, 0.064, 0.061, 0.046 fC
     - 36 %
     - tt, 30 samples
     - extracted CSA
     - trim
   * - trim_load (project)
     - at most 0.5 LSB
     - 0.18 LSB
     - 64 %
     - tt
     - extracted CSA
     - trim_load, with the register in d_cosim
   * - trim_load_code (project)
     - at most 0.1 codes
     - 0 codes
     - count row
     - tt
     - extracted CSA
     - trim_load, with the register in d_cosim
   * - tester_thresholds (project)
     - at most 0.05 fC
     - 0.0082 fC
     - 84 %
     - tt
     - model
     - scurves
   * - trim_thresholds (project)
     - at most 0.05 fC
     - 0.039 fC
     - 22 %
     - tt
     - model
     - scurves
   * - csa.area_um2 (goal)
     - at most 25,000 um²
     - 23,186 um²
     - 7 %
     - 
     - drawn CSA
     - signoff/csa.toml
   * - logic_die (goal)
     - at most 12,000 um²
     - 8,931 um²
     - 26 %
     - 
     - routed channel logic
     - flow
   * - channel power (goal)
     - at most 1 mW
     - 0.957 mW: 0.848 mW analog and 0.109 mW logic at 5 Mcps
     - 4.3 %
     - tt
     - extracted CSA and routed logic
     - power and flow

Three margins are under 5 %. The flow repairs hold to its own 0.1 ns
margin, and the sequencer's hold paths are left 0.066 ns clear at the fast
corner in the derated sign-off timing, on top of the 0.05 ns hold
uncertainty of the constraints. The trim reaches 0.865 fC at ff_cold, 4.2 %
over its 0.83 fC row, because ff_cold has the smallest LSB in fC and the row
asks at every corner for 3.6 sigma of the largest untrimmed sigma at tt,
while the offsets at ff_cold ask for 0.73 fC (section 12.1). The channel
power goal keeps 4.3 %. Its cause is the
configuration register, whose two clock gates and the clock tree that feeds
them run on the free clock (section 10).

The start-up time holds with no capacitance on ib_fb beyond its wiring, and
with the bias currents on before the supply ramps, as in the startup bench,
or rising with it. Capacitance added on ib_fb lengthens start-up when its
current rises with the supply, because its 10 nA must charge it. The
comparators fire while the channel settles, so the counters are cleared once
it has settled.

The planted faults are caught in the same run. fault_pz_copies (C_pz of 12
units, drawn from the patched netlist so that lvs still matches) and
fault_ci_area (C_i drawn 18 um square) fail the tail row at every corner,
with 2.75 to 3.37 % and 9.7 to 36.8 % of the peak. fault_binning fails
logic_bench with 13 failed checks, and fault_config_swap, which swaps
trim2[3] and trim2[2] at the register's outputs, fails it with 12. The
layout fault fault_cap_array is refused by lvs of the drawn CSA.

The CI run took 25.8 min (1546 s) of wall time on 8 cores and 119 min of
CPU time. Of the deck benches, testmode took the most CPU, 849 s over four
corners and 218 s at its longest. The scurves command, 623 s at tt, ran
alone for its last 10 min and now sets the end of the sign-off run.


5. Noise
--------

The ENC is estimated from ngspice's .noise at the shaper output, referred to
the input through the gain of a 4 fC hit in the same run. It includes the
leakage's shot noise. Its split by device group is given below from
``make noise-budget`` at commit 9150ee3, run on the schematic CSA so that the
device paths are the circuits' own. The extracted CSA of the CI run of
section 4 gives 168.4 e- at tt and 180.5 e- at ss_hot (row enc).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - device group
     - tt (e- rms)
     - ss_hot (e- rms)
   * - input device, 1/f
     - 101.3
     - 103.1
   * - input device, white
     - 62.7
     - 66.2
   * - R_s
     - 54.3
     - 64.0
   * - M_f, keeper and leakage shot
     - 48.1
     - 54.4
   * - R_i
     - 36.3
     - 41.4
   * - shaper OTA load mirror
     - 36.5
     - 40.4
   * - CSA fold source
     - 36.9
     - 38.0
   * - shaper OTA pair
     - 33.1
     - 37.0
   * - CSA output sink and cascodes
     - 15.2
     - 16.3
   * - CSA bias lines
     - 14.8
     - 17.0
   * - comparators, injector, rest
     - 11.3
     - 13.6
   * - bias lines
     - 11.4
     - 12.3
   * - PZ copies
     - 8.9
     - 10.4
   * - total
     - 159.2
     - 170.9

.. image:: noise_split.png
   :alt: ENC split by device group at tt and ss_hot

The R_s line is (e²/8) 4kT C_f / (N (1 + k)) referred to the input and does
not depend on R_s or the shaping time, so only more PZ copies would lower it.

6. Gain over the corners
------------------------

The gains below come from the chain model bench (``signoff sim`` of model at
the four corners, commit 3f302a4, CSA extracted). The sensor gain is the transistor channel's
peak for a 10 fC hit. The test gain is the peak of a 10 fC test charge, that
is C_inj (test_hi - test_lo) with C_inj at its nominal 53.05 fF, per fC. The
test gain spreads less over the corners because C_inj is a unit of the same
MIM array as Cf, so the test charge tracks the feedback capacitor.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - sensor gain (mV/fC)
     - 20.54
     - 18.68
     - 18.32
     - 22.85
   * - test gain (mV/fC)
     - 21.10
     - 22.10
     - 21.66
     - 20.22
   * - effective C_inj (fF)
     - 54.49
     - 62.76
     - 62.71
     - 46.94
   * - model gain (mV/fC)
     - 20.44
     - 18.64
     - 18.29
     - 22.68

The sensor gain spans 0.89 to 1.11 of typical and the test gain 0.96 to
1.05. Section 9 gives each test charge as sensor charge at every corner,
against the charges at which the comparators fire.

7. Pulse shape and chain model
------------------------------

The chain model (models/luzbin_chain.va) describes the CSA as its feedback
resistance and time constant with a first-order rise, the pole-zero network
as a zero, the shaper as two pole pairs (the CR-RC poles, which interact
through the OTA's summing node, and the OTA's own loop), and each
comparator as a tanh stage with hysteresis feedback and a first-order lag.
It has no events, because OpenVAF compiles cross, timer, transition and
absdelay but simulates them wrongly. The bench ``model``
(tools/chain_model.py) simulates the blocks through the sign-off netlists at
the run's corner and fits the parameters from those runs.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - parameters
     - block run
   * - feedback_resistance, feedback_tau, rise_tau
     - .ac from the sensor to the CSA output: the flat low end, C_f from the
       band 1 to 10 MHz, the rise above
   * - shaper_dc_gain, zero_tau, shaping_tau, shaping_q, ota_tau, ota_q
     - .ac from the sensor to the shaper output, turned into the unit pulse,
       to which the time constants and Qs are fitted over 3 us. The gain then
       gives the measured pulse's peak
   * - baseline, csa_rest
     - operating point
   * - threshold1 to threshold4, hysteresis1 to hysteresis4
     - a 10 mV/us triangle on the comparators' input: the centre and width of
       each trip pair
   * - comparator_tau
     - steps from 20 mV before to 20 mV past each trip point: the delay over
       ln 2
   * - injection_cap
     - a 10 fC test charge against a 10 fC sensor hit on the transistors
   * - noise_rms, noise_tau
     - .noise at the shaper output, and shaping_tau

The fitted parameters are listed below (``signoff sim`` of model at the four
corners, extracted CSA, commit 3f302a4). The shaping pair's time constant is
also the band-limit of the bench's noise (noise_tau).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - feedback_resistance (MOhm)
     - 15.44
     - 16.86
     - 17.83
     - 13.47
   * - feedback_tau (us)
     - 1.98
     - 2.47
     - 2.63
     - 1.49
   * - rise_tau (ns)
     - 1.46
     - 1.36
     - 1.59
     - 1.45
   * - zero_tau (us)
     - 1.91
     - 2.37
     - 2.55
     - 1.44
   * - shaper_dc_gain
     - 0.1344
     - 0.1379
     - 0.1342
     - 0.1309
   * - shaping_tau (ns)
     - 40.3
     - 48.5
     - 51.5
     - 31.2
   * - shaping_q
     - 0.600
     - 0.582
     - 0.588
     - 0.617
   * - ota_tau (ns)
     - 2.93
     - 2.92
     - 3.38
     - 2.57
   * - ota_q
     - 0.541
     - 0.552
     - 0.549
     - 0.529
   * - baseline (V)
     - 0.6952
     - 0.6955
     - 0.6951
     - 0.6953
   * - hysteresis, comparators 1 and 4 (mV)
     - 12.4, 12.9
     - 12.6, 12.5
     - 13.2, 14.3
     - 11.0, 11.7
   * - comparator_tau (ns)
     - 21.2
     - 21.5
     - 21.7
     - 20.0
   * - noise_rms (mV)
     - 0.553
     - 0.496
     - 0.530
     - 0.588

The model is then run on the same four sensor hits as the transistors, 2, 6,
10 and 16 fC, 1.5 us apart, each a 5 ns triangle. The peaks below are from the
same run. The transistor run uses a 0.2 ns step and the model a 0.5 ns step.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - hit
     - tt (mV)
     - ss_cold (mV)
     - ss_hot (mV)
     - ff_cold (mV)
   * - 2 fC
     - 40.98 / 40.89
     - 37.31 / 37.28
     - 36.61 / 36.58
     - 45.50 / 45.36
   * - 6 fC
     - 123.03 / 122.68
     - 111.97 / 111.85
     - 109.88 / 109.75
     - 136.84 / 136.07
   * - 10 fC
     - 205.41 / 204.44
     - 186.78 / 186.41
     - 183.25 / 182.90
     - 228.54 / 226.77
   * - 16 fC
     - 326.88 / 327.09
     - 298.31 / 298.25
     - 291.44 / 292.64
     - 362.60 / 362.83

Each cell gives the transistors (extracted CSA) and then the model. The pulses of the 16 fC
hit are drawn below.

.. image:: pulse_corners.png
   :alt: shaper pulses after a 16 fC hit at the four corners, transistors and model

Count-rate curves rest on hits that land on the tails of others, so the same
run also drives a pile-up train into the model and the transistors: pairs of
16 and 3 fC, 10 and 2 fC, 16 and 6 fC and 6 and 2 fC, the smaller hit 100,
150, 200 and 300 ns after the larger, 1.5 us apart. The largest gap between
the two shaper waveforms over the train, as a share of the largest peak, is
listed below (same run). A project row holds it at 2 % or less at every
corner (model_pileup).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - largest waveform gap (% of the largest peak)
     - 0.63
     - 0.65
     - 0.70
     - 0.66

8. Count rate
-------------

The count-rate curves run the chain model at tt with Poisson arrivals
(seed 20261225), 1000 a rate, each one of the four sort charges (3.0, 5.8,
9.7 and 16.0 fC) drawn with equal weight, and the noise of .noise as a
seeded sample-and-hold source band-limited by the model. Events and bins are
formed from the comparator outputs sampled on the 10 ns clock grid by the
binning logic's rule. A double count is an event with no new arrival since
the event before it. The table below is from ``signoff sim`` of
rate_curves at tt with the extracted CSA, commit 3f302a4.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 13 13 13 13

   * - input (Mcps)
     - counted (Mcps)
     - double counts
     - bin 1
     - bin 2
     - bin 3
     - bin 4
   * - 0.50
     - 0.458
     - 0
     - 203
     - 255
     - 224
     - 242
   * - 0.99
     - 0.849
     - 0
     - 174
     - 236
     - 207
     - 239
   * - 1.98
     - 1.409
     - 0
     - 125
     - 181
     - 169
     - 236
   * - 2.97
     - 1.746
     - 0
     - 89
     - 142
     - 135
     - 222
   * - 4.94
     - 1.976
     - 0
     - 50
     - 75
     - 74
     - 201
   * - 6.90
     - 1.932
     - 0
     - 26
     - 38
     - 43
     - 173
   * - 9.83
     - 1.524
     - 0
     - 13
     - 17
     - 14
     - 111

The channel is paralysable. m = n exp(-n tau) fits with a dead time of 187 ns
and 2.2 % rms, where the non-paralysable m = n / (1 + n tau) needs 396 ns and
misses by 19.1 % rms. The counted rate peaks near 2.0 Mcps at 5 to 7 Mcps
input. Piled-up events are counted once, in the bin of their summed peak, so
the counts move towards bin 4 as the rate rises. No arrival is ever counted
twice at these rates, because at tt the 12.4 mV of comparator hysteresis is 22
times the noise at the shaper output.

.. image:: count_rate.png
   :alt: counted rate and counts per bin against the input rate

9. Test mode
------------

The test mode puts a known charge on the CSA input through C_inj, one unit
of the same MIM array as Cf, so that a production tester can measure each
channel's gain, thresholds and noise. The test charges are 3.2, 6.5, 10.5
and 16.0 fC, one in each bin. The tester sets each through test_lo =
test_hi - Q / 53.05 fF, with test_hi at 1.2 V, as listed below.

.. list-table::
   :header-rows: 1

   * - test charge
     - test_lo step
     - test_lo
     - bin
   * - 3.2 fC
     - 60.32 mV
     - 1.1397 V
     - 1
   * - 6.5 fC
     - 122.53 mV
     - 1.0775 V
     - 2
   * - 10.5 fC
     - 197.93 mV
     - 1.0021 V
     - 3
   * - 16.0 fC
     - 301.60 mV
     - 0.8984 V
     - 4

Each charge sits at least 1 fC from every threshold at every corner (rows
test_distance and test_distance_ff_hot). The test_distance bench takes each
test charge as the sensor charge that gives the same shaper peak, and each
threshold as the sensor charge at which its comparator fires on a 2 ns
detector pulse, found by bisection to 0.0125 fC, which is the 50 % point of
a noiseless S-curve in the sense of section 9.2. A comparator fires past its
tap by its trip point on a slow input and by the overdrive that a short
pulse needs, so the taps alone would place a charge above a threshold too
far from it. The runs below are ``signoff sim`` of test_distance at commit
ac10238, with the CSA extracted, at the locked corners and at ff with the
passives low at 70 C.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - corner
     - test charges as sensor charge (fC)
     - firing thresholds (fC)
     - nearest pair
   * - tt
     - 3.29, 6.68, 10.79, 16.42
     - 1.61, 4.71, 8.29, 12.88
     - 1.42 fC, 3.2 fC below threshold 2
   * - ss_cold
     - 3.79, 7.70, 12.43, 18.88
     - 1.76, 5.12, 9.02, 14.01
     - 1.32 fC, 6.5 fC below threshold 3
   * - ss_hot
     - 3.79, 7.69, 12.41, 18.76
     - 1.79, 5.20, 9.16, 14.28
     - 1.41 fC, 3.2 fC below threshold 2
   * - ff_cold
     - 2.83, 5.75, 9.29, 14.24
     - 1.44, 4.33, 7.60, 11.74
     - 1.39 fC, 3.2 fC above threshold 1
   * - ff, 1.7 V, 70 C, passives low
     - 2.83, 5.75, 9.31, 14.33
     - 1.44, 4.44, 7.85, 12.13
     - 1.31 fC, 6.5 fC above threshold 2
   * - ff, 1.9 V, 70 C, passives low
     - 2.83, 5.75, 9.30, 14.32
     - 1.44, 4.41, 7.77, 11.99
     - 1.34 fC, 6.5 fC above threshold 2

The test charges are worth 0.88 to 1.18 of their nominal value in sensor
charge, because C_inj follows the MIM corner and the sensor charge does
not. Each charge sits near the middle of its bin over these corners, and
16.0 fC, which has no threshold above it, is the top of the linear range
in nominal charge. In the testmode runs at the four locked corners
(``signoff sim`` at commit ac10238, CSA extracted), every injection is
counted in its bin.

The test charge tracks Cf, because C_inj is a unit of the same array, so the
tester's gain and threshold checks are relative to Cf and hold to the
array's matching. Its absolute value is known only to about 15 %, because
the effective C_inj spans 47 to 63 fF over the corners. An absolute energy
calibration therefore needs a radioactive or X-ray source.

9.1 Self-test sequencer
^^^^^^^^^^^^^^^^^^^^^^^

One sequencer sits at the edge of the pixel array and serves every channel.
Each channel keeps only its binning logic, whose four counters the sequencer
clears and reads. On a start command the sequencer clears the bin counters
and fires N injection strobes, one every ``spacing`` cycles of clk, each high
for ``width`` cycles. The event of the last strobe is binned within its own
period, then the sequencer takes the channel's four counts into its own count
registers and raises done. done and the counts are held until the next
command, and a command with N = 0 only reads the counts. The binning logic
counts at all times, so sensor hits are counted outside a sequence, and any
that arrive during a sequence add to its counts.

The sequencer clears the counters through the synchronous clear input of the
binning logic. The testmode bench runs the sequencer and the binning logic
in Icarus inside ngspice through d_cosim (benches/sequencer.spice), so the
strobe that reaches the injector and the counts that the tester reads are
the sequencer's own. The bench sets N = 4, S and W on the sequencer's inputs,
raises start once a group as the tester does, moves test_lo between groups
while the sequencer is idle, and reads each group's counts through the
sequencer after one read with N = 0 before the first group. The other
transistor benches tie clear low (benches/binning.spice).

The ports are listed below. Every output comes from a flop, and inject and
clear in particular, because a glitch on either reaches every channel.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - bits
     - function
   * - clk
     - in
     - 1
     - 100 MHz clock
   * - rst_n
     - in
     - 1
     - reset, asserted low at once and released on clk
   * - start
     - in
     - 1
     - command, taken on its rising edge
   * - pulses
     - in
     - 8
     - strobes in a sequence (N, up to 255)
   * - spacing
     - in
     - 16
     - clk cycles from one strobe's rise to the next (S)
   * - width
     - in
     - 16
     - clk cycles that a strobe is high (W)
   * - channel_count1 to channel_count4
     - in
     - 16 each
     - the channel's bin counters
   * - inject
     - out
     - 1
     - injector strobe
   * - clear
     - out
     - 1
     - synchronous clear of the channel's bin counters, one clk period
   * - busy
     - out
     - 1
     - high during a sequence
   * - done
     - out
     - 1
     - high from the end of a sequence until the next command
   * - count1 to count4
     - out
     - 16 each
     - the channel's counts, taken as done rises

start passes a two-stage synchroniser and an edge detector, so it must be low
for two clk periods and then high for two. The sequence starts on edge L, the
third rising clk edge after start rises, or the fourth when start rises too
close to the first for its setup time. pulses, spacing and width are taken
on that edge and may change during the sequence. The timing of a sequence is
given below in rising clk edges.

.. list-table::
   :header-rows: 1

   * - event
     - edge
   * - busy rises, done falls, first strobe rises, clear rises
     - L
   * - channel counters cleared
     - L + 1
   * - strobe k rises, for k = 1 to N
     - L + (k - 1) S
   * - strobe falls
     - its rise + the lesser of W and S - 1
   * - busy falls, done rises, counts taken
     - L + N S

S must let the channel return to its baseline after each strobe, or the
events pile up. On the transistor channel the testmode bench holds each strobe
for 1 us and spaces the strobes 6 to 9 us apart (W = 100, S = 600 to 900),
because the CSA must also return after the release edge.

The settings outside normal use behave as follows.

.. list-table::
   :header-rows: 1

   * - setting
     - behaviour
   * - N = 0
     - the counts are taken on edge L, with no strobe and no clear. done is high
       from edge L, and stays high if it already was, and busy stays low
   * - W at or above S
     - the strobe is held for S - 1 cycles, so that it falls before the next one rises
   * - W = 0
     - no strobe is fired, and the sequence still takes N S cycles, in which
       the sensor alone is counted
   * - S = 0 or 1
     - no strobe is fired, and S = 0 counts as 1
   * - start while busy
     - ignored
   * - start high through reset
     - not a command, since start must be seen low first
   * - rst_n low
     - inject, busy and done drop at once and the counts go to zero, and the sequencer is idle after release

9.2 Tester procedure
^^^^^^^^^^^^^^^^^^^^

The production tester measures the four thresholds, their noise and the gain
of each channel through the charge injector, with tools/tester.py. Each step
of the test sets test_lo to test_hi - Q/C_inj (test_hi = 1.2 V,
C_inj = 53.05 fF) and fires N injections, and the tester reads the four bin
counts. The fraction of injections at or above threshold k,
(count_k + ... + count_4)/N, is threshold k's S-curve.

The tester knows only the nominal depths and its test gain, and finds each
threshold in two passes. The coarse pass spans 1.5 fC either side of each
nominal threshold in 0.1 fC steps with N = 5. Its steps are coarser than the
noise, so each curve is close to a step, and its 50 % point is interpolated
between the last step below 50 % and the first at or above it. The fine pass
is planned from those counts, with 0.01 fC steps over 0.1 fC either side of
each coarse 50 % point and N = 25. Its fractions are fitted by binomial
maximum likelihood to Phi((Q - mu)/sigma). The 50 % point mu is the
threshold in fC, and sigma, converted to electrons, is its noise. The gain
and offset are the straight line depth = gain x threshold + offset through
the four thresholds, where the depths are (vth_hi - vth_lo) x tap / 32, that
is 30, 90, 160 and 250 mV.

9.3 Tester commands
^^^^^^^^^^^^^^^^^^^

The commands of tools/tester.py are listed below. Every command exits
with status 1 and a message on an input it cannot use, for example a
missing file, a wrong header, a non-numeric field or a count above N.

.. list-table::
   :header-rows: 1

   * - command
     - reads
     - writes
   * - ``plan [--gain 20.37] [--injections 100] [--step 0.01] [--span 1.5] [--output FILE]``
     - the taps and references (``--taps``, ``--vth-hi``, ``--vth-lo``) or the depths (``--depths``)
     - the steps as CSV, ``charge_fc,test_lo_v,injections``
   * - ``coarse [--gain 20.37] [--injections 5] [--step 0.1] [--span 1.5] [--output FILE]``
     - the taps and references or the depths, as for plan
     - the coarse pass's steps as CSV, ``charge_fc,test_lo_v,injections``
   * - ``fine SCURVE [--injections 25] [--step 0.01] [--span 0.1] [--output FILE]``
     - the coarse pass's counts, in the S-curve CSV below, with the depths and gain of its plan
     - the fine pass's steps as CSV, with the coarse 50 % points in its comment line
   * - ``analyse SCURVE``
     - CSV with the header ``charge_fc,injections,count1,count2,count3,count4``, where lines starting with # are comments
     - ``name = number`` lines for th1_fc, noise1_e to th4_fc, noise4_e, noise_worst_e, gain_mv_fc and offset_mv
   * - ``compare RESULTS [--expected FILE] [--expect NAME=VALUE]``
     - the output of analyse, and expected values by result name from a JSON object or the command line
     - each difference, with exit status 1 when one is outside its tolerance

The coarse pass spans 1.5 fC either side of each nominal threshold, which
holds threshold 4 over the corner spread of the test gain (19.5 to
21.3 mV/fC, section 6) with four sigma of an untrimmed threshold offset. The
plan command gives a single pass of fine steps around nominal thresholds, for
a channel whose thresholds are already known to that span. A fine step must
not exceed the width of the quietest channel (170 e-, 0.027 fC). The coarse
estimate refuses a curve that never reaches 50 % within its threshold's span
and one that is at 50 % or more at its lowest charge. The analysis refuses a
curve that never crosses 50 %, a curve with fewer than two charges strictly
between 0 and 100 % (a step too coarse to resolve the width) and a curve that
falls with charge.

9.4 Tester tolerances
^^^^^^^^^^^^^^^^^^^^^

The default tolerances of compare are given below. At the plan's defaults
one S-curve gives its threshold to 0.0013 fC and its noise to 4 % (one
standard error, computed from the fit's Fisher information, not from a run
of the channel).

.. list-table::
   :header-rows: 1

   * - quantity
     - default tolerance
     - option
   * - each threshold
     - 0.05 fC
     - ``--threshold-tolerance``
   * - gain
     - 2 %
     - ``--gain-tolerance``
   * - each noise
     - 20 %
     - ``--noise-tolerance``

The noise tolerance is five standard errors of one fit and about three times
the ENC's spread over the corners (163 to 182 e-, CI, extracted CSA). The threshold and gain
tolerances are tighter than an untrimmed threshold offset (0.2 fC sigma) and
the corner spread of the test gain (-4 to +5 %), so they hold against values
expected of the same channel and corner, not against nominal values.

9.5 S-curves on the chain model
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``make scurves`` runs the tester procedure of section 9.2 on eight copies of
the chain model at each corner. Each copy carries its own comparator
offsets, drawn with a fixed seed from the offset rows' sigma at tt in the
.ci/run of commit ad46db7 (0.22, 0.23, 0.18 and 0.18 fC), and the same
charges are used at every corner. The copies share one deck, each with its
own test_lo and its own noise source.

The self-test sequencer's strobes do not depend on the hits, so its RTL runs
in Icarus outside ngspice. A first run gives the strobe times, which the
deck applies as a periodic strobe gated to each sequence. ngspice writes
every channel's four hits at each rising clock edge, and a second Icarus run
of the same sequencer and binning logic counts the events from those
samples. The strobes of the two runs are compared edge by edge. The
sequencer runs with S = 700 ns and W = 250 ns, against 6 to 9 us on the
transistor channel, because the model's CSA is linear. W leaves the pulse
time to peak and the comparators time to return before the release edge,
and S - W leaves the release edge's own pulse 450 ns to settle before the
next strobe, since a shorter time moves the later injections of a sequence
off the first one's trip charge. The deck's largest time step is 1 ns
(section 9.6).

Each channel's tester results are compared with that channel's dense
S-curve, with 0.01 fC steps over 0.06 fC either side of each threshold and
N = 40. The dense curve is placed around the tester's answer only to save
steps. Its fit must fall inside its own span, or the run fails. Its gain is
the slope of the nominal depths through its thresholds, and the noise
expected is that of .noise at the corner referred through the test gain.
The table gives the tester's results over the eight channels from ``signoff
sim signoff/luzbin.toml scurves --corner tt,ss_cold,ss_hot,ff_cold -j 4``
at commit 964d000 (extracted CSA, the comparators with their trim), with
the largest difference from the dense S-curves.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - result over the eight channels
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - threshold 1 (fC)
     - 1.204 to 1.788
     - 1.178 to 1.688
     - 1.204 to 1.707
     - 1.223 to 1.901
   * - threshold 2 (fC)
     - 4.140 to 4.727
     - 3.952 to 4.451
     - 4.037 to 4.537
     - 4.337 to 5.013
   * - threshold 3 (fC)
     - 7.566 to 7.916
     - 7.176 to 7.475
     - 7.294 to 7.591
     - 7.887 to 8.293
   * - threshold 4 (fC)
     - 11.790 to 12.217
     - 11.180 to 11.549
     - 11.410 to 11.784
     - 12.349 to 12.847
   * - largest threshold difference (fC)
     - 0.0081
     - 0.0092
     - 0.0094
     - 0.0082
   * - gain (mV/fC)
     - 19.98 to 21.20
     - 21.22 to 22.41
     - 20.82 to 21.94
     - 18.94 to 20.22
   * - largest gain difference
     - 0.07 %
     - 0.06 %
     - 0.08 %
     - 0.05 %
   * - worst noise (e- rms)
     - 162.4 to 187.7
     - 141.4 to 149.8
     - 143.7 to 164.9
     - 175.1 to 195.3
   * - largest noise difference
     - 14.2 %
     - 6.8 %
     - 7.8 %
     - 6.8 %

The tester found all 32 thresholds at every corner from nominal alone,
each within 0.0094 fC of the channel's dense S-curve, with every gain and
worst noise inside its tolerance. The worst noise is the largest of four
fits of 25 injections a step, so it lies above the .noise figure on most
channels. The gain spreads with the offsets, because it is the slope through
the channel's own thresholds. The run took 44.1 min of CPU for the four
corners with the trim step of section 9.8 (2527 s user, 122 s system,
11.4 min of wall time at four corners at once). Project row
tester_thresholds holds the largest threshold difference at tt to 0.05 fC
in CI, and prints the count of misses beside it. The plot gives channel 0's
fine pass at each corner from the same run.

.. image:: scurves.png
   :alt: S-curves of channel 0's four thresholds at the four corners, with their fits

9.6 Time step of the S-curve runs
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The S-curve decks take at most 1 ns a time step. The table gives each
threshold's noiseless 50 % point from 0.001 fC steps with N = 5 at three
largest steps, from ``signoff sim signoff/luzbin.toml scan_step --corner
tt`` at commit 3d77318 (extracted CSA). At 1 ns every point lies within
0.0015 fC of the 0.5 ns run, which is under a sixth of the fine pass's
0.01 fC step. At 2 ns threshold 4 moves by 0.0058 fC.

.. list-table::
   :header-rows: 1

   * - largest step
     - threshold 1 (fC)
     - threshold 2 (fC)
     - threshold 3 (fC)
     - threshold 4 (fC)
   * - 0.5 ns
     - 1.4532
     - 4.3373
     - 7.7385
     - 12.0628
   * - 1 ns
     - 1.4532
     - 4.3378
     - 7.7375
     - 12.0612
   * - 2 ns
     - 1.4525
     - 4.3364
     - 7.7332
     - 12.0555

9.7 Threshold 4 under noise, comparator lag and clock phase
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Earlier S-curve runs put threshold 4 0.05 to more than 0.1 fC above the
model's noiseless trip charge (*Design failures*, note 36). ``make
threshold4`` runs threshold 4 alone at tt through the sequencer as the
S-curves do: single injections with the noise off for the smallest charge
that is counted, a dense S-curve with the noise off (0.002 fC steps,
N = 100) and one with it on (0.01 fC steps, N = 100). It runs the same three
on a copy of the model with half the comparator's lag. The results below
are from ``make threshold4`` at commit a66c2d1 (extracted CSA).

.. list-table::
   :header-rows: 1

   * - threshold 4
     - model
     - half the lag
   * - smallest charge counted, noise off (fC)
     - 12.059
     - 11.923
   * - 50 % point, noise off (fC)
     - 12.051
     - 11.915
   * - 50 % point, noise on (fC)
     - 12.066
     - 11.927
   * - noise on less smallest charge counted (fC)
     - 0.0066
     - 0.0042

The noise moves threshold 4's 50 % point by 0.007 fC, and less with half the
lag, so the lag under noise is a small part of the gap seen before. The lag
itself raises the trip charge by 0.136 fC, which every run includes. The
sequence's injections share a slow pole-zero tail, so with the noise off
most injections are counted 0.008 fC below the charge that a single
injection needs.

Near its trip, hit 4 is high for less than one clock period, and the binning
counts it only if it is high across a rising clock edge. The injections are
synchronous with the clock, so the smallest charge counted depends on the
phase of the strobes against the edges that sample the hits, as the table
below gives for the same run.

.. list-table::
   :header-rows: 1

   * - strobes delayed against the clock
     - 0 ns
     - 2 ns
     - 4 ns
     - 6 ns
     - 8 ns
   * - smallest charge counted, noise off (fC)
     - 12.059
     - 12.145
     - 12.101
     - 12.063
     - 12.039

This span of 0.106 fC is the gap seen before, where the sequencer ran
inside ngspice at a phase of its own. For its injections the channel bins
with the threshold at its own phase, so the tester is judged against each
channel's dense S-curve through the same binning at the same phase
(section 9.5). Sensor hits arrive at any phase, so threshold 4 for them lies
within that span rather than at the tester's figure.

9.8 Tester's trim step
^^^^^^^^^^^^^^^^^^^^^^

The trim equalises the thresholds across a die. Each threshold's target is
its mean over the die's channels, from their untrimmed S-curves, and the
absolute placement of the bins is left to the threshold reference. The
tester measures every channel with all four codes at 16 (no trim) and at
24, each with the two passes of section 9.2, and takes each threshold's
slope in fC per code from the two. The code that puts the threshold on its
target is rounded and held inside 0 to 31, and a code at 0 or 31 is
flagged. The codes are shifted into each channel's configuration register
(rtl/luzbin_config.sv) in Icarus, the frame read back is checked, and the
model takes its trim codes from the register's outputs. The tester then
checks the trimmed S-curves with the same two passes.

The model's trim moves each comparator's trip point by the code less 16
times the LSB that the trim_sweep bench measures on the transistors at the
same corner (1.463, 1.443, 1.631 and 1.328 mV at the comparator input at tt,
ss_cold, ss_hot and ff_cold, section 12.1), in the direction of the
circuit, where a higher code raises the trip charge. The table gives each
threshold's sigma over the eight model channels before and after the trim,
and the codes found, from the run of section 9.5 (commit 964d000).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - result over the eight channels
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - threshold 1 sigma (fC)
     - 0.228 / 0.022
     - 0.199 / 0.025
     - 0.198 / 0.020
     - 0.266 / 0.023
   * - threshold 2 sigma (fC)
     - 0.192 / 0.023
     - 0.164 / 0.022
     - 0.163 / 0.018
     - 0.221 / 0.011
   * - threshold 3 sigma (fC)
     - 0.111 / 0.017
     - 0.095 / 0.020
     - 0.094 / 0.024
     - 0.129 / 0.025
   * - threshold 4 sigma (fC)
     - 0.160 / 0.018
     - 0.139 / 0.016
     - 0.140 / 0.021
     - 0.188 / 0.023
   * - largest distance from the target (fC)
     - 0.039
     - 0.033
     - 0.036
     - 0.036
   * - codes, thresholds 1 to 4
     - 11-19, 11-19, 14-19, 14-20
     - 11-19, 12-19, 14-19, 14-20
     - 12-19, 12-19, 14-18, 15-19
     - 10-20, 10-20, 14-19, 14-21

Every trimmed threshold lay within 0.039 fC of its target at every corner,
and no code reached either end of its range. The LSB of 0.058 to 0.089 fC
leaves up to half of it as the rounding of each code, which is most of that
distance. The untrimmed sigma is that of
eight channels, so it differs from the offsets' sigma that they are drawn
from. Project row trim_thresholds holds the largest distance from the
target at tt to 0.05 fC in CI. ``signoff sim signoff/luzbin.toml scurves
--corner tt`` at commit e9953c8, whose model still trimmed in the wrong
direction, took 10.5 min of CPU (612 s user, 19 s system) for the
transistor runs, the tester's two passes, the dense S-curves and the trim
step.

10. Logic implementation
------------------------

The channel logic (the binning logic with its clock gates) and the
self-test sequencer are implemented as two designs on sky130_fd_sc_hd by the
stock OpenROAD flow, which tools/flow.py runs with flow/common.mk,
flow/channel.mk, flow/sequencer.mk and flow/constraint.sdc. The flow repairs
timing at two corners, ss at -40 C and 1.60 V and ff at -40 C and 1.95 V.
The kit has no views at 1.7 V or 0 and 70 C, and at 1.60 V the cold view is
the slower one. Each routed design is then timed at each corner alone with
its parasitics and a 5 % derate (early 0.95, late 1.05). The clock is
100 MHz. The comparator outputs and rst_n are asynchronous, so they are held
to 2 ns into their first flop and have no hold check. The flow's ``make
lvs`` fails as installed on this platform and is not run, and KLayout's DRC
of the logic's GDS was not run either.

The channel logic gates its clocks with sky130_fd_sc_hd__dlclkp cells. The
first synchroniser stage of the four hits runs on the free clock. The event
capture runs from the edge after a first stage goes high until the event is
counted and every stage behind it reads low, each counter is clocked only in
the cycle in which it increments or clears, and the reset synchroniser only
until the release has passed through.

The channel logic's top, rtl/luzbin_channel.sv, holds the binning logic and
the configuration register (rtl/luzbin_config.sv). The register holds the
four comparators' trim codes and the mode bit. The tester shifts a 21-bit
frame in on cfg_data, most significant bit first, on the rising edges of clk
while cfg_shift is high, and a clock with cfg_load high copies the frame, as
it stood before that edge, to the outputs. cfg_out is the top bit of the
shift register, so the next frame shifted in reads the loaded one back. The
shift and the held halves each have their own clock gate and are clocked
only while the tester shifts or loads. rst_n sets both halves to the reset
values without a clock, so the tester must hold cfg_shift and cfg_load low
while rst_n is released. The frame is given below.

.. list-table::
   :header-rows: 1
   :widths: 20 30 20 30

   * - frame bits
     - field
     - reset
     - drives
   * - 20
     - fast
     - 0
     - high-rate mode, not built yet
   * - 19:15
     - trim4[4:0]
     - 16
     - comparator 4's trim
   * - 14:10
     - trim3[4:0]
     - 16
     - comparator 3's trim
   * - 9:5
     - trim2[4:0]
     - 16
     - comparator 2's trim
   * - 4:0
     - trim1[4:0]
     - 16
     - comparator 1's trim

The channel logic's power is read by OpenSTA on the routed netlist and its
parasitics, with the switching activity of a zero-delay Icarus run of that
netlist over 50 us (tests/logic/power_tb.sv): idle, and under a 5 Mcps
Poisson train of hits from the chain model (248 hits, 106 counted). The
figures of the flow bench in the CI run of section 4 are given below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - channel logic
     - sequencer
   * - worst setup slack, slow corner
     - +1.017 ns
     - +1.986 ns
   * - worst setup slack, fast corner
     - +1.691 ns
     - +1.975 ns
   * - worst hold slack, slow corner
     - +0.336 ns
     - +0.094 ns
   * - worst hold slack, fast corner
     - +0.153 ns
     - +0.066 ns
   * - routing DRC and antenna violations
     - 0
     - 0
   * - cells, without fill and taps
     - 548
     - 769
   * - flip-flops, clock gates
     - 121, 8
     - 146, 1
   * - cell area and utilization
     - 6,216 um², 77 %
     - 8,780 um², 53 %
   * - die area (goal at most 12,000 um² for the channel logic)
     - 8,931.2 um²
     -
   * - power at tt, idle
     - 74.1 uW
     -
   * - power at tt, 5 Mcps
     - 108.9 uW
     -

The channel's power at tt is the analog idle power of the power row plus
the channel logic's power at 5 Mcps, held at 1 mW by a goal of the channel's
configuration (section 4). That goal keeps 4.3 % (0.957 mW), which is under
5 %, because the configuration register raised the logic's power from
97.2 uW to 108.9 uW at 5 Mcps and from 63.1 uW to 74.1 uW idle against the
.ci/run of commit ad46db7. The register's two clock gates and the clock tree
that feeds them run on the free clock even while cfg_shift and cfg_load are
held low, as they are in both power runs. The clock network is 65 % of the
logic's power at 5 Mcps and 78 % idle in the same report, which gives no
split by block. The sequencer sits once at the array's edge, so its area
and power are shared by every channel and not counted here.

The worst setup path of the channel logic at the slow corner is the 2 ns
bound on rst_n into the asynchronous set of a configuration register flop,
checked as recovery. The
sequencer's hold paths are left 0.066 ns clear at the fast corner in the
derated timing, on top of the 0.05 ns hold uncertainty of the constraints.

The logic bench (``signoff sim signoff/luzbin.toml logic``,
tools/logic_bench.py) compiles the logic with three testbenches in Icarus.
The self-checking bench (tests/logic/selftest_tb.sv) drives a behavioural chain
model (tests/logic/chain_model.sv), in which each strobe's rising edge puts a
test charge on a CR-RC pulse, pulses pile up by summing, and each comparator
has hysteresis and a delay. Its figures are the typical ones of the transistor
channel, listed below. The release edge's charge, which has the other
polarity, is not modelled.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - gain from a test charge
     - 20.37 mV/fC
   * - gain from a sensor hit
     - 19.82 mV/fC
   * - shaping time of v(t) = G Q (t/tau) exp(1 - t/tau)
     - 32 ns
   * - threshold depths below the baseline
     - 30, 90, 160, 250 mV
   * - hysteresis
     - 10 mV
   * - comparator delay
     - 15 ns

The bench checks the model's pulse against its equation, then runs 16 strobes
of each test charge (3.2, 6.5, 10.5 and 16.0 fC), 1 and 255 strobes, two
strobes 50 ns apart and a strobe with a sensor hit 20 ns later (each one
event), start while busy, every setting of the table above, and reset during
a strobe and while done. The counts are compared with the bins that the
charges give and with a scoreboard of the model's hits. The configuration
bench (tests/logic/config_tb.sv) checks the register's reset values, a
load, the read-back of the loaded frame on cfg_out and a load while the
channel counts. The reset test
(tests/logic/reset_tb.sv) counts the output bits that are ever x or z during
and after three resets, the last with start, hit and the settings unknown.
In the CI run of section 4 the bench printed failures = 0 and checks = 926,
and the reset test reset_unknowns = 0.

The planted fault fault_binning (tests/faults/binning.patch) drops !seen[4]
from the bin 3 select, so every 16.0 fC event is counted in bin 3 as well.
In the CI run of section 4 the faults check applied it to a copy and
caught it through row logic_bench, with 13 failed checks. The planted fault
fault_config_swap (tests/faults/config_swap.patch) swaps trim2[3] and
trim2[2] at the configuration register's outputs, and logic_bench caught it
in the same run with 12 failed checks.

11. Layout
----------

The CSA is drawn by layout/csa.py with the kit's device generators in Magic,
placed and wired in KLayout. The script reads every device's size and every
unit count from circuits/csa.spice, so a change to the netlist is drawn as
it stands. M_f sits in the centre of one row with its twelve copies, with a
dummy at each end. C_inj, Cf and C_pz's 24 units form one MIM array of three
rows of nine, C_inj in the centre and Cf beside it, ringed by dummies, so
that the gain, the test charge and the pole-zero zero track one another. The
resistors sit at the lower left beside the array, and the MOS rows are
packed over the array and above it. The cell measures 137.3 um by 168.9 um
(23,186 um², 97 devices), inside its 25,000 um² budget ("luzbin
architecture", section 6.7). It has no DRC violation in KLayout or Magic,
matches its schematic in LVS (97 devices and 12 ports) and passes pex in
``signoff run signoff/csa.toml`` at commit 8b7528d. The other analog blocks
are schematics with estimated wire loads. The logic's routed area is given
in section 10.

.. image:: csa_layout.png
   :alt: layout of the CSA

12. Threshold trim
------------------

Each comparator carries a 5-bit offset-binary trim on its ports trim0 to
trim4 (trim4 the MSB). Bits 0 to 3 add current from the comparator's own
pbias into the preamplifier's amp_th load, as a lower tap would, and a low
trim4 draws 16 LSB out of amp_th through an NMOS mirror. Code 16 adds no
current, and each code above it deepens the trip point by one LSB, so a
higher code raises the trip charge. Every bit is built from one PMOS unit
(w=3.8 um, l=7 um) of 4 LSB: bits 0 and 1 are four and two units in series,
bits 2, 3 and 4 are one, two and four units in parallel, so every trim PMOS
shares the unit's model bin. The mirror's output is 1.5 % wider than its
diode (section 12.2). The sort and testmode benches take the codes from the
configuration register (section 10) in Icarus, at code 16 from reset, and
in every other bench that does not trim the fixture's trim_drive holds all
four codes at 16. In every bench each bit reaches its comparator through
1 kOhm, as from a register output (trim_pins in benches/fixture.spice). The
trim adds 20 devices to each comparator, and every channel bench runs about
27 % longer for them. The
pulse bench's deck at tt without mismatch took 18.4 s of CPU at commit
ccdd349 and 23.4 s at commit 5dcecc8 (ngspice on the run decks of ``signoff
sim signoff/luzbin.toml pulse --corner tt --samples 0``, the mean of two
runs each). Every run of this section simulates the extracted CSA
with the schematics of the other blocks, as ``signoff sim`` does without
``--schematic``.

12.1 Range and LSB
^^^^^^^^^^^^^^^^^^

The trim sweep bench ramps each comparator through a short window around its
trip point at every one of the 32 codes on the nominal channel, with the
sensor's 1 nA flowing. The LSB is the end-to-end slope, the reach is the
smaller side of the range from code 16, and the DNL is the smallest step
against the LSB, each the worst of the four comparators. The table below
comes from ``signoff sim signoff/luzbin.toml trim_sweep --corner
tt,ss_cold,ss_hot,ff_cold -j 1`` at commit 778557d. The bench took about
5 min of CPU for the four corners. Its windows start 4 mV short of each
code's line, which note 39 of *Design failures* found can leave a trip
late, so a single step of the DNL row can read low or high.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - LSB (mV at sh)
     - 1.463
     - 1.443
     - 1.631
     - 1.328
   * - LSB (fC)
     - 0.071
     - 0.077
     - 0.089
     - 0.058
   * - reach (fC)
     - 1.067
     - 1.142
     - 1.333
     - 0.865
   * - worst DNL (LSB)
     - -0.18
     - -0.31
     - -0.23
     - -0.13

The LSB in fC is smallest at ff_cold, where the preamplifier's g_m per
current and the channel's gain are both highest, so ff_cold sets the unit
size. The reach must cover 3.6 sigma of the untrimmed offset. The untrimmed
sigma of the 30 samples of section 12.3 is at most 0.227 fC at tt, 0.251 fC
at ss_hot and 0.204 fC at ff_cold, which asks for 0.82, 0.90 and 0.73 fC.
Row trim_reach holds the reach to 0.83 fC at every corner, and row trim_dnl
holds the DNL of the nominal channel above -0.5 LSB.

Note that threshold 1 at code 0 trips only 5.6 mV below the baseline at
ss_hot and 7.9 mV at tt, less than the comparator's hysteresis. An early
version of the trim sweep bench, which started its ramp from the baseline,
found hit1 already high at rest at code 0 at tt and ss_hot, so the bench now
lifts each comparator input 60 mV first. Such a low code is only loaded into
a comparator whose offset is well above its target, and the trim search at
tt used codes 8 to 23.

12.2 Monotonicity
^^^^^^^^^^^^^^^^^

The largest step error under mismatch is at the carry from code 15 to code
16, where the four MSB units and the mirror replace the 15 LSB of bits 0 to
3. A unit's 26.6 um² gives sigma(V_T) 1.14 mV and about 1.6 % of its
current, and the mirror's two 32 um² halves give 0.7 %, so that step
spreads by about 0.20 LSB. On the nominal channel every carry comes out
short, by up to 0.16 LSB at code 16 (*Design failures*, note 37), so the
mirror's output is 1.5 % wider than its diode. That lifts the step at
code 16 to 1.09 to 1.23 LSB in the trim sweep of section 12.1, and a
missing code (a step of zero) lies about 5 sigma away. Row trim_carry
measures that step on every comparator of the 30 samples of section 12.3.
The smallest of the 120 steps was 0.38 LSB.

12.3 Trimmed offset
^^^^^^^^^^^^^^^^^^^

The trim bench finds the four codes of one mismatch sample within one run.
It measures each threshold untrimmed at code 16 and once more at code 31,
computes code = 16 + (target - untrimmed trip) / LSB with the LSB from
those two measurements, loads the codes and measures once more. It also
measures code 15 for row trim_carry. The targets are the nominal channel's
thresholds at tt (1.53, 4.45, 7.86 and 12.24 fC), common to every sample,
and the rows judge the spread about the mean of the 30 samples. The table
below comes from ``signoff sim signoff/luzbin.toml trim --corner tt -j 2``
at commit 2eb8e20, which took 12.4 min of CPU for the 30 samples of row
trimmed_th1.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure at tt, 30 samples
     - threshold 1
     - threshold 2
     - threshold 3
     - threshold 4
   * - untrimmed sigma (fC)
     - 0.227
     - 0.217
     - 0.199
     - 0.216
   * - trimmed sigma (fC)
     - 0.024
     - 0.031
     - 0.027
     - 0.018
   * - largest distance from target (fC)
     - 0.047
     - 0.064
     - 0.061
     - 0.046
   * - codes
     - 10 to 22
     - 8 to 22
     - 11 to 23
     - 12 to 21

The code is computed from a straight line through codes 16 and 31, so the
wider mirror leaves codes below 16 about 0.24 LSB (0.017 fC) off that line.
At commit 5dcecc8, before the mirror was widened and with 1 us rests in the
windows, the same samples trimmed to 0.022, 0.028, 0.025 and 0.017 fC.

``make trim-corners`` finds the codes at tt in the same way, then loads them
on the same 30 samples at ss_hot and ff_cold (``apply=1``, which reads them
by seed from build/trim/codes.raw) and prints each threshold's spread about
its mean there. Its three steps were run with ``-j 1`` at commit 778557d.
The table below gives the trimmed sigma and the largest residual from the
mean.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - tt codes applied
     - threshold 1
     - threshold 2
     - threshold 3
     - threshold 4
   * - ss_hot sigma (fC)
     - 0.045
     - 0.053
     - 0.049
     - 0.044
   * - ss_hot largest (fC)
     - 0.095
     - 0.101
     - 0.089
     - 0.091
   * - ff_cold sigma (fC)
     - 0.026
     - 0.027
     - 0.026
     - 0.026
   * - ff_cold largest (fC)
     - 0.055
     - 0.051
     - 0.066
     - 0.066

That commit's code 15 and trimmed windows started closer to the trip
(*Design failures*, note 39), and its codes at tt were the same as those of
the table above. At ss_hot the codes found at tt leave threshold 2 at 0.053
fC, over the 0.05 fC of the tt rows, where the LSB in mV is 11 % larger than
at tt. Codes are best found at the operating temperature.

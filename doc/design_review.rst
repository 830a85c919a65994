.. ---------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ---------------------------------------------------------------------------

Design review findings
======================

1. Findings
-----------

The plan review raised eleven findings, R1 to R11. The review of the first
whole channel raised R12 to R17, and the review of the revised plan R18 to
R21 ("luzbin plan review", sections "First-cut review" and "Review of the
revision"). The review of the channel with its CSA drawn raised R22 to R29,
the review of the plan beyond the specification R30 to R34, and a run as a
new user R35 ("luzbin plan review", sections "Review of the whole channel",
"Review of the plan beyond the specification" and "Tried as a new user
would"). The review of the channel with its pole-zero network drawn raised
R36 to R38, and the review of the plan for the trim, the drawn quantizer and
the fast mode R39 to R45 (sections of the same names). R32, R34, R41 and
R44 belong to the high-rate mode, and R39 and R45 to the drawn quantizer,
which are later work. The table below gives each finding's severity, the
fix as built and the run that covers it. The runs themselves are recorded
in section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 30 26

   * - finding
     - failing case
     - severity
     - fix as built
     - run
   * - R1
     - MIM perimeter term spreads the gain from 0.82 to 1.27 of typical, so
       hits land in the wrong bin
     - serious
     - Cf, C_inj and C_pz from one 5 x 5 um cap_mim_m3_1 unit, taps at 3, 9,
       16 and 25 of 32 (R20)
     - sort bench at every corner (row sort), ``make review-corners``
       (section 2.6)
   * - R2
     - standard PMOS input pairs need over 1.9 V at ss, 0 C
     - serious
     - pfet_01v8_lvt pairs in the shaper OTA, the comparators and the CSA's
       rest-level OTA
     - ``make review-op`` (section 2.1), startup row at every corner
   * - R3
     - return to 2 % misses 300 ns at ss_hot with tau 30 ns
     - serious
     - tau 25 ns, C_pz from the Cf unit
     - pulse bench at every corner (row tail), and at 1 pF, ss_hot
       (section 2.4)
   * - R4
     - with no sensor leakage M_f turns off and the CSA sits at its rail
     - serious
     - keeper sink at ``in`` mirrored from ib_fb (w=0.42 l=4)
     - ``make review-leakage`` (section 2.2)
   * - R5
     - the supply ramp makes every comparator fire once
     - moderate
     - binning counters held in reset until released after start-up
     - sort and testmode benches from the supply ramp, counts read before
       the first hit; startup row
   * - R5, ib_fb
     - 1 pF on ib_fb, with the bias rising with the supply, keeps the CSA
       railed past the start-up time
     - moderate
     - conditions stated at the startup row and ib_fb
     - startup bench, ramped bias, 1 pF on ib_fb, run once
   * - R6
     - integral counters give a negative bin under pile-up
     - moderate
     - per-event binning, counted when ``hit[1]`` falls
     - ``make review-logic`` (section 2.10)
   * - R7
     - shaper output leaves the OTA's range at ff_cold
     - moderate
     - 20 mV/fC at typical
     - linearity bench at every corner (row inl), printing the OTA output
       margin (section 2.6)
   * - R8
     - PZ copies leave saturation on a 16 fC hit
     - moderate
     - copy V_SD about 0.3 V, W/L of M_f and the copies 20
     - linearity bench printing one copy's V_SD and V_DSsat (section 2.6)
   * - R9
     - noise table about 40 % low at L = 0.15 um
     - moderate
     - input device L = 0.5 um, since sized again by R22 (section 2.3)
     - ``make review-noise`` (section 2.3), noise bench at every corner
       (row enc)
   * - R10
     - body effect pushes vgf to ground
     - moderate
     - wells of M_f and its copies on the CSA output, the replica's on V_x
     - ``make review-op`` (section 2.1)
   * - R11
     - test mode overruns the CI time
     - moderate
     - injections spaced by the CSA's measured return (R15, section 2.7)
     - .ci/run prints its wall time, CPU time and each bench's
       (section 2.11)
   * - R12
     - the input device is a third of the noise, enc 297.9 e- at ss_hot
     - serious
     - shaper OTA pair 200/1 at gm/Id near 13, load mirror 25/5, OTA loop
       near 12 MHz with a 1.7 pF load, every bias gate RC filtered with
       long mirrors, CSA sink 7.5/8, input device at 205 uA (its width
       since set by R22)
     - ``make noise-budget`` (section 2.3), noise bench at every corner
   * - R13
     - the main pulse is 5.7 mV from baseline 300 ns after 16 fC at ss_hot
     - serious
     - faster OTA (above), tail 0.40 % at ss_hot and 1 pF
     - pulse bench printing the output 250 and 300 ns after the hit
       (section 2.4)
   * - R14
     - the CSA output rests at 1.17 V at ss_cold and clips on the sort
       sequence
     - serious
     - a small OTA holds V_x at vref times 17/11 through unit resistors, so
       the rest is 1.01 to 1.03 V at every corner
     - sort bench at every corner printing the CSA peak, ``make
       review-headroom`` (section 2.5)
   * - R15
     - a test charge 0.86 fC from a threshold at ss
     - serious
     - see R20; the injector's switch charge stays under 0.01 fC
     - testmode bench at every corner (row test_mode), inject bench
       (section 2.7)
   * - R16
     - the shaper OTA tail 3 mV above its V_DSsat at ss_cold
     - moderate
     - 28-finger tail at 125 uA on a filtered gate
     - ``make review-op`` at ss_cold (section 2.1)
   * - R17
     - C_inj and Cf in different cells
     - moderate
     - C_inj in the CSA cell with its plate as a port, one row dummy, Cf,
       C_inj, Cf, dummy in the drawn CSA
     - lvs of the CSA's configuration, fault_cap_array (section 2.8)
   * - R18
     - the fold source cannot reach a 30 e- noise line
     - serious
     - fold source budgeted at about 53 e- with 0.28 V of V_SD at the
       ss_cold pile-up peak
     - ``make review-headroom`` (section 2.5)
   * - R19
     - R_s and the input white line budgeted low
     - moderate
     - budget taken from the measured split; the stretch path tried
     - ``make noise-budget`` and the stretch attempts (section 2.3)
   * - R20
     - no bin-1 test charge 1 fC from both thresholds at every corner
     - serious
     - taps 3, 9, 16, 25; test charges 3.2, 6.5, 10.5, 16.0 fC, judged as
       sensor charge against the comparators' firing points (next row)
     - testmode bench at every corner, ``make review-corners`` and ``make
       inject`` (sections 2.6 and 2.7)
   * - R20, firing
     - 6.0 fC sat 0.87 fC above threshold 2's firing point at ff, 1.7 V,
       70 C, passives low
     - serious
     - charges moved to the middles of their bins
     - test_distance at 35dbcce (extracted CSA), rows test_distance and
       test_distance_ff_hot
   * - R21
     - a Cf slip stops moving the gain once the CSA is drawn
     - moderate
     - the drawn array's slip is the layout fault; the PZ slip is planted
       in the undrawn shaper
     - fault_pz_copies and fault_cap_array in CI (section 2.9)
   * - R22
     - the input device is twice the width of the specification's sizing
       rule
     - serious
     - W = min(C_det/(3 C_ox L), W_wi) at L = 0.28 um and 208 uA, so
       71.44 um; compensation 9 x 9 um
     - ``make review-noise`` and ``make noise-budget`` for each length
       tried (section 2.3), csa_loop at every corner
   * - R23
     - the test mode's sequencer never drives the transistor channel
     - serious
     - the testmode bench runs the sequencer and the channel logic in
       d_cosim, started once a group as a tester does
     - testmode bench at every corner (row test_mode, section 2.13)
   * - R24
     - the CI time has no room for more rows
     - moderate
     - time step of the long benches set from a convergence run
     - ``make testmode-step`` (section 2.13), CI time (section 2.11)
   * - R25
     - the pole-zero match rests on two cells
     - moderate
     - the PZ copies and C_pz in the CSA, M_f in the centre of the copy
       row, C_pz, Cf and C_inj in one MIM array
     - row tail_mismatch (30 samples at tt), lvs of the CSA
       (section 2.14)
   * - R26
     - the CSA's rest-level loop has no stability run
     - moderate
     - loop bench opened at xfb
     - row csa_rest_phase_margin at every corner (section 2.14)
   * - R27
     - nothing bounds the channel's area
     - moderate
     - the CSA drawn in two dimensions, its area a goal of the CSA's
       configuration
     - goal csa.area_um2 (section 2.14)
   * - R28
     - the test charge's absolute value is looser than the datasheet
       implies
     - minor
     - the datasheet's test-mode section says that absolute calibration
       needs a source
     - none
   * - R29
     - the chain model is held only to isolated peaks
     - moderate
     - the shaper modelled as two pole pairs, and a pile-up train on the
       model and the transistors
     - row model_pileup at every corner (section 2.15)
   * - R30
     - the channel's logic is outside the power budget
     - serious
     - the sequencer at the array's edge, the capture and counter clocks
       gated with dlclkp cells
     - flow bench power at tt, idle and at 5 Mcps, and the power goal
       (section 2.16)
   * - R31
     - the area budget counts the logic by cell area
     - serious
     - the logic budgeted by its die area
     - flow bench die area and its goal (section 2.16)
   * - R32
     - in fast mode the poles and the comparators do not follow
     - serious
     - planned with the high-rate mode
     - not built yet (pending row high_rate_mode)
   * - R33
     - a planted circuit fault stops moving figures once its block is drawn
     - serious
     - the CSA's layout script takes its sizes and unit counts from the
       netlist, and fault_pz_copies patches the CSA's netlist
     - fault_pz_copies and fault_cap_array in CI (section 2.9)
   * - R34
     - the high-rate mode meets the CSA's ceiling at ss_cold
     - moderate
     - planned with the high-rate mode
     - not built yet (pending row high_rate_mode)
   * - R35
     - the README's first command fails on a fresh clone
     - serious
     - every target that simulates the channel makes the logic and the
       layout first
     - ``make typical`` in CI and on a fresh clone (section 2.11)
   * - R36
     - the S-curve run tells the tester where each threshold is
     - serious
     - the tester plans a coarse pass over nominal +-1.5 fC and a fine pass
       from its counts, on eight model channels with drawn offsets, each
       judged against its own dense S-curve
     - row tester_thresholds at tt, ``make scurves`` at every corner
       (section 2.17)
   * - R37
     - threshold 4 bins above its noiseless trip charge
     - serious
     - the cause found: the strobes are synchronous with the sampling
       clock, so the counted threshold depends on the strobe's phase, and
       the tester's reference is the channel's own dense S-curve
     - ``make threshold4`` (section 2.17)
   * - R38
     - review records predate the current channel
     - moderate
     - the review targets run again on the final commit of this release
     - section 2.1 to 2.5 name that run
   * - R39
     - four more layout scripts would copy the CSA's
     - moderate
     - planned with the drawn quantizer
     - not built yet (pending rows shaper_drawn to injector_drawn)
   * - R40
     - CI time with every quantizer block extracted
     - moderate
     - the d_cosim benches make their clock inside Icarus, so the testmode
       bench at tt took 228 s with the trim against 951 s before either
       change; the extraction itself is planned with the drawn quantizer
     - CI time (section 2.11)
   * - R41
     - the fast mode moves the thresholds beyond the trim's reach
     - serious
     - planned with the high-rate mode
     - not built yet (pending row high_rate_mode)
   * - R42
     - the CPU of the new rows does not fit in 30 minutes
     - serious
     - each trim code is computed from the measured LSB and one untrimmed
       trip and checked by one trimmed trip; the tester's row runs at tt
       only, ``make scurves`` at every corner
     - CI time (section 2.11)
   * - R43
     - the trim's target is not stated
     - serious
     - the tester's trim step aims each threshold at its mean over the
       die's channels and flags a code at 0 or 31
     - row trim_thresholds at tt, ``make scurves`` at every corner
       (section 2.17)
   * - R44
     - the switched load capacitor floats in fast mode
     - moderate
     - planned with the high-rate mode
     - not built yet (pending row high_rate_mode)
   * - R45
     - the shaper does not fit its area budget as drawn today
     - moderate
     - planned with the drawn shaper
     - not built yet (pending row shaper_drawn)

2. Recorded runs
----------------

The sensor is 0.5 pF with 1 nA of leakage unless stated. Runs marked
schematic use the CSA's schematic, because they probe its devices by name,
which the flat extracted netlist does not keep. All other runs simulate the
extracted CSA. The review targets of sections 2.1 to 2.6 (``make
review-op``, ``review-leakage``, ``noise-budget``, ``review-headroom`` and
``review-corners``) were run at commit 9150ee3, whose circuits are the final
ones of this release, with the comparator's 5-bit trim. The CI run of section
2.11 is the .ci/run of commit d17d8b7 on a clean clone with an empty HOME,
whose circuits and logic are those of this release, with the trim and the
configuration register. Every other run names its
commit. The first-cut figures quoted for comparison are from commit b09f03a.

2.1 Operating point (R2, R10, R14, R16)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``make review-op`` at commit 9150ee3 prints the operating point of the whole
channel at rest (schematic). The values are listed below.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt
     - ss_cold
     - ff_cold
   * - input device I_d, g_m/I_d
     - 208 uA, 18.0 /V
     - 203 uA, 18.9 /V
     - 208 uA, 19.2 /V
   * - CSA source mirror V_SD, margin over V_DSsat
     - 0.369 V, 0.186 V
     - 0.304 V, 0.127 V
     - 0.443 V, 0.271 V
   * - CSA output sink V_DS
     - 0.571 V
     - 0.561 V
     - 0.511 V
   * - shaper OTA tail V_SD, margin over V_DSsat
     - 0.547 V, 0.367 V
     - 0.321 V, 0.150 V
     - 0.684 V, 0.515 V
   * - comparator tails V_SD, thresholds 1 to 4
     - 0.655 to 0.833 V
     - 0.421 to 0.604 V
     - 0.788 to 0.967 V
   * - vgf, which is also the bias sink's V_DS
     - 0.387 V
     - 0.312 V
     - 0.341 V
   * - CSA output at rest
     - 1.020 V
     - 1.021 V
     - 1.025 V
   * - PZ copy V_SD at rest
     - 0.319 V
     - 0.320 V
     - 0.324 V
   * - V_x against vref times 17/11
     - 0.9 mV
     - 2.6 mV
     - 0.3 mV

The CSA output rest no longer follows the PMOS threshold. It was 1.166 V at
ss_cold and 1.038 V at tt on the first cut. The shaper OTA tail keeps 150 mV
over its V_DSsat at ss_cold, against 3 mV on the first cut.

2.2 Leakage (R4)
^^^^^^^^^^^^^^^^

``make review-leakage`` at commit 9150ee3 sweeps a DC leakage from 0 to 10 nA
at tt and runs the testmode bench with no leakage and C_det 0.2 pF at tt and
ss_hot.
The sweep gives the levels below.

.. list-table::
   :header-rows: 1

   * - leakage
     - CSA output
     - in
     - shaper baseline
   * - 0
     - 1.000 V
     - 0.693 V
     - 0.697 V
   * - 1 nA
     - 1.020 V
     - 0.693 V
     - 0.695 V
   * - 5 nA
     - 1.058 V
     - 0.693 V
     - 0.687 V
   * - 10 nA
     - 1.081 V
     - 0.693 V
     - 0.677 V

With no leakage the CSA holds its operating point, and all sixteen test
injections are counted in their bins at tt and at ss_hot (0 misbinned). The
nearest test peak is 1.21 fC from a threshold at tt and 1.27 fC at ss_hot.
The shaper baseline falls 2.1 mV per nA of leakage, because the twelve PZ
copies pass twelve times the leakage through R_i. At 10 nA the thresholds
move by about 1.0 fC.

2.3 Noise (R9, R12, R19)
^^^^^^^^^^^^^^^^^^^^^^^^

``make noise-budget`` splits the ENC by device group at tt and ss_hot on the
schematic. The first-cut columns are from commit b09f03a, and the columns
now are from ``make noise-budget`` at commit 9150ee3.

.. list-table::
   :header-rows: 1

   * - group
     - first cut, tt
     - first cut, ss_hot
     - now, tt
     - now, ss_hot
   * - input device, 1/f
     - 115
     - 117
     - 101.3
     - 103.1
   * - input device, white
     - 104
     - 109
     - 62.7
     - 66.2
   * - R_s
     - 65
     - 76
     - 54.3
     - 64.0
   * - CSA fold source
     - 68
     - 70
     - 36.9
     - 38.0
   * - M_f, keeper and leakage shot
     - 45
     - 51
     - 48.1
     - 54.4
   * - R_i
     - 42
     - 48
     - 36.3
     - 41.4
   * - shaper OTA load mirror
     - 128
     - 146
     - 36.5
     - 40.4
   * - shaper OTA pair
     - 71
     - 81
     - 33.1
     - 37.0
   * - CSA output sink and cascodes
     - 62
     - 67
     - 15.2
     - 16.3
   * - CSA bias lines
     - (in bias lines)
     - (in bias lines)
     - 14.8
     - 17.0
   * - comparators, injector, rest
     - 41
     - 46
     - 11.3
     - 13.6
   * - bias lines (shaper and fixture)
     - 108
     - 115
     - 11.4
     - 12.3
   * - PZ copies
     - 8
     - 10
     - 8.9
     - 10.4
   * - total
     - 274.5
     - 297.8
     - 159.2
     - 170.9

The input device is now 56% of the noise power at tt, against 32% on the
first cut. With the CSA extracted, the noise bench gives 161.2 to 180.5 e-
over the corners, 168.4 e- at tt and 180.5 e- at ss_hot (CI run of section
2.11, with R_i of 540 squares). The extracted CSA adds about 9 e- at tt and
10 e- at ss_hot to the split above, through the wiring at ``in`` and the
feedback capacitance that the layout adds to Cf.

The stretch figure of 180 e- at tt was tried five times, each recorded
here. The stretch row is judged at tt.

.. list-table::
   :header-rows: 1

   * - attempt
     - enc at tt
     - enc at ss_hot
     - result
   * - first cut (noise bench, commit b09f03a, schematic)
     - 274.5 e-
     - 297.8 e-
     - missed
   * - input device W = 57 um, L = 0.35 um on the first cut (noise bench
       with a copy of the CSA, schematic)
     - 259.9 e-
     - 284.6 e-
     - missed, not kept
   * - reworked channel, input device W = 40 um, extracted CSA (``make
       check`` of commit 2b44af3)
     - 185.8 e-
     - 198.2 e-
     - missed
   * - N = 22 PZ copies, 44 C_pz units, R_i and C_i rescaled, on the
       reworked shaper and the first-cut CSA (noise bench on the shaper's
       work branch, schematic)
     - 4 e- lower
     - 6 e- lower
     - not kept, because the tail at ss_hot and 1 pF rose to 1.47 %,
       start-up to 29 us, and the CR pole came to depend on C_det
   * - input device W = 80 um in eight fingers, extracted CSA (CI run of
       commit 5459392)
     - 169.7 e-
     - 182.1 e-
     - met at tt
   * - input device W = 71.44 um, L = 0.28 um by the specification's rule
       (R22), extracted CSA (CI run of section 2.11)
     - 168.4 e-
     - 180.5 e-
     - met at tt, kept

The input device was first sized for white noise alone (C_gs = C_det/3,
40 um). Its 1/f line, matched at three times that width, is the larger of
its two lines at L = 0.5 um, so the width that minimises their sum lies
between the two. On the schematic 80 um gave 164.3 e- at tt and 120 um
162.4 e- (noise bench with copies of the CSA of commit 2b44af3), so 80 um
was taken for half the gate area. With it the CSA phase margin was at least
76.8 degrees at every corner on the extracted CSA (CI run of commit
5459392).
At ss_hot the ENC is still over the stretch figure.

The input device was then sized by the specification's own rule (R22),
W = min(C_det/(3 C_ox L), W_wi), with each length at its capacitive-matching
width. ``make review-noise`` runs the noise bench at tt and ss_hot and the
split at tt for each length tried, on the schematic (commit 5687b6f). The
table below gives the results, with 0.15 um at two weak-inversion widths
(mu as 0.032 m²/Vs and as the model bin's u0).

.. list-table::
   :header-rows: 1

   * - L, W, fingers
     - enc at tt
     - enc at ss_hot
     - input 1/f at tt
     - input white at tt
   * - 0.28 um, 71.44 um, 8 (kept)
     - 161.0 e-
     - 173.2 e-
     - 101.5 e-
     - 64.0 e-
   * - 0.35 um, 57.15 um, 6
     - 167.0 e-
     - 179.0 e-
     - 106.5 e-
     - 68.3 e-
   * - 0.42 um, 47.64 um, 6
     - 173.2 e-
     - 185.2 e-
     - 111.2 e-
     - 72.7 e-
   * - 0.5 um, 40 um, 4
     - 180.3 e-
     - 192.5 e-
     - 116.0 e-
     - 77.7 e-
   * - 0.15 um, 38.8 um, 4
     - 205.4 e-
     - 210.6 e-
     - 168.5 e-
     - 46.6 e-
   * - 0.15 um, 58.92 um, 6
     - 177.4 e-
     - 186.9 e-
     - 133.7 e-
     - 46.0 e-

The halved gate area raised the 1/f line from 91.4 to 101.5 e-, less than
the 23 % estimated, and the white line fell from 77.9 to 64.0 e- with the
higher g_m/I_d at the short length, so the total at tt fell from 164.3 to
161.0 e- and the stretch figure was kept without a change elsewhere. The
CSA's compensation capacitor was raised from 7 to 9 um square for the
smaller gate. The CSA loop margin is at least 70.8 degrees (ss_hot,
C_det 0.2 pF) over the four corners and 0.2 to 1 pF (``make loop``,
schematic, commit 5687b6f).

2.4 Tail (R3, R13)
^^^^^^^^^^^^^^^^^^

The pulse bench prints the tail and the shaper output 250 and 300 ns after a
16 fC hit. At ss_hot with C_det 1 pF (``make review-corners`` at commit
9150ee3) the tail is 1.53 % and the output is 4.4 mV from its baseline
300 ns after the hit, against 5.7 mV at 0.5 pF on the first cut. Over 30
fixed-seed mismatch samples in the same run the tail reaches 1.97 %
(sample 11, sigma 0.26 %). The tail row is judged at 0.5 pF, but at 1 pF
the worst sample is only 0.03 % of the peak under the row's 2 % limit, a
margin of 1.5 %. The tail at every corner is in the results table of the
README.

2.5 CSA headroom (R14, R18)
^^^^^^^^^^^^^^^^^^^^^^^^^^^

``make review-headroom`` at commit 9150ee3 runs the sort sequence on the
schematic and takes the CSA's margins at its highest output, the 16 fC hit
on the pile-up. The figures are listed below.

.. list-table::
   :header-rows: 1

   * - quantity
     - ss_cold
     - ss_hot
   * - CSA output at rest
     - 1.027 V
     - 1.019 V
   * - CSA output peak
     - 1.326 V
     - 1.326 V
   * - fold source V_SD at the peak, margin over V_DSsat
     - 0.276 V, 101 mV
     - 0.264 V, 67 mV
   * - PMOS cascode V_SD at the peak, margin over V_DSsat
     - 0.098 V, 16 mV
     - 0.110 V, 10 mV
   * - hits misbinned
     - 0
     - 0

The PMOS cascode is left only 16 mV (ss_cold) and 10 mV (ss_hot) over its
V_DSsat at the peak, down from 29 and 25 mV in the run of commit c0f1016, so
its margin is thin.

On the extracted CSA the sort bench prints peaks of 1.276 to 1.301 V over the
corners, with at least 0.272 V across the fold source and 0.140 V across the
cascode at the peak (CI run of section 2.11). The peaks are lower than on the
schematic because the layout adds to the feedback capacitance.

2.6 Corners (R1, R7, R8, R20)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``make review-corners`` at commit 9150ee3 runs the inject bench at the four
corners and the linearity bench at ff_cold (schematic). The gains are listed
below.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - sensor gain
     - 20.54 mV/fC
     - 18.69 mV/fC
     - 18.33 mV/fC
     - 22.84 mV/fC
   * - test gain
     - 21.07 mV/fC
     - 22.10 mV/fC
     - 21.64 mV/fC
     - 20.18 mV/fC
   * - test gain over sensor gain
     - 1.026
     - 1.182
     - 1.180
     - 0.884
   * - nearest test charge to a threshold
     - 1.19 fC
     - 1.15 fC
     - 1.22 fC
     - 1.19 fC
   * - CSA return after 2.9, 6.0, 10.0, 15.0 fC
     - 3.7, 4.6, 5.4, 6.2 us
     - 4.0, 5.0, 6.0, 7.1 us
     - 4.1, 5.0, 6.0, 7.1 us
     - 3.3, 3.9, 4.4, 4.9 us

Over the corners the sensor gain runs from 10.7% under to 11.2% over its
typical value and the test gain from 4.2% under to 4.9% over.

The sensor gain moves with the MIM corner of Cf, while a test peak in volts
does not, because C_inj and Cf are the same unit. A test charge is therefore
worth about 18% more sensor charge at ss and 12% less at ff_cold, and each
distance is referred to the input through the sensor gain of the same run.

At ff_cold the linearity bench gives, at the 16 fC peak, an OTA output
margin of 53 mV, down from 93 mV in the run of commit c0f1016, and a PZ copy
V_SD of 0.320 V, 0.280 V over its V_DSsat.

2.7 Test charges (R15, R20)
^^^^^^^^^^^^^^^^^^^^^^^^^^^

The taps are 3, 9, 16 and 25 of 32. The test charges 2.9, 6.0, 10.0 and
15.0 fC were chosen from the inject bench at the four corners as the charges
farthest from every threshold over all four. The testmode bench, with the
sequencer in d_cosim, gives the distances below (CI run of section 2.11).

.. list-table::
   :header-rows: 1

   * - corner
     - sensor gain
     - nearest 2.9 fC peak
     - nearest 6.0 fC peak
     - nearest 10.0 fC peak
     - nearest 15.0 fC peak
     - misbinned
   * - tt
     - 20.57 mV/fC
     - 1.18 fC
     - 1.40 fC
     - 1.65 fC
     - 3.42 fC
     - 0
   * - ss_cold
     - 18.71 mV/fC
     - 1.15 fC
     - 1.22 fC
     - 1.28 fC
     - 4.58 fC
     - 0
   * - ss_hot
     - 18.36 mV/fC
     - 1.21 fC
     - 1.35 fC
     - 1.52 fC
     - 4.21 fC
     - 0
   * - ff_cold
     - 22.79 mV/fC
     - 1.19 fC
     - 1.50 fC
     - 1.88 fC
     - 2.54 fC
     - 0

``make inject`` fires each charge once at tt over 30 fixed-seed mismatch
samples. The table below is from the run recorded with commit fab90b2,
before the input device of R22 and R_i of 540 squares, and was not rerun.

.. list-table::
   :header-rows: 1

   * - figure
     - lowest
     - highest
     - sigma
   * - sensor gain
     - 19.57 mV/fC
     - 20.06 mV/fC
     - 0.12 mV/fC
   * - test gain
     - 20.09 mV/fC
     - 20.63 mV/fC
     - 0.12 mV/fC
   * - distance of 2.9 fC to its nearest threshold
     - 1.25 fC
     - 1.48 fC
     - 0.051 fC
   * - distance of 6.0 fC
     - 1.56 fC
     - 1.74 fC
     - 0.052 fC
   * - distance of 10.0 fC
     - 1.91 fC
     - 2.26 fC
     - 0.085 fC
   * - distance of 15.0 fC
     - 2.78 fC
     - 3.14 fC
     - 0.080 fC
   * - injector switch charge
     - 0.003 fC
     - 0.006 fC
     - 0.001 fC
   * - CSA return after 15.0 fC
     - 5.77 us
     - 6.75 us
     - 0.25 us

The distances are to the taps. The comparators' own offsets are the
offset_th rows, whose sigma is about 0.2 fC (30 samples in CI).

The injections are spaced by the CSA's return to within 2 mV of its rest
after each release edge, which the inject bench measures as csa_return.

2.8 Drawn CSA (R17, R21)
^^^^^^^^^^^^^^^^^^^^^^^^

``make layout`` draws the CSA with the kit's device generators in Magic and
places and wires them in KLayout. Cf and C_inj were first one row of unit
MIMs, dummy, Cf, C_inj, Cf, dummy, in a cell of 62,627 um² (CI run of commit
5459392). Section 2.14 gives the CSA as drawn now, with its pole-zero
network in one array with Cf and C_inj.

2.9 Planted faults (R21, R33)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

fault_pz_copies gives C_pz 12 units instead of 24 in circuits/csa.spice, so
the zero sits at twice the M_f pole. The layout script draws the patched
netlist, so lvs still matches, and the tail row catches it at every corner
with 2.75 to 3.37 %. fault_ci_area draws C_i 18 um square instead of 9, and
the tail row catches it at every corner with 9.6 to 36.8 %. fault_binning
drops !seen[4] from the bin 3 select, and logic_bench counts 13 failed
checks. fault_config_swap swaps trim2[3] and trim2[2] at the configuration
register's outputs, and logic_bench counts 12 failed checks.
fault_cap_array lists C_inj in the slot of the second Cf unit, and lvs
refuses the drawn CSA ("xcf1 is cap_mim_m3_1 area=50 in the schematic and
area=25 in the layout"). All five are caught in the CI run of section 2.11.

2.10 Pile-up in the logic (R6)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``make review-logic`` runs the binning logic's testbench in Icarus. Its
sequence hit1 up, hit2 up, hit2 down, hit2 up, hit2 down, hit1 down counts one
hit in bin 2, and the testbench makes 125 checks with no failure in CI. The
self-test bench adds two strobes 50 ns apart and a strobe with a sensor hit
20 ns later, each counted as one event. With the sequencer at the array's
edge and the channel's clocks gated, the bench makes 926 checks with no
failure in the CI run of section 2.11, and checks the gated counters under
the pile-up sequence.

2.11 CI time (R11, R24, R35)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The .ci/run of commit d17d8b7 on a clean clone with an empty HOME took
25.8 min (1546 s) of wall time on 8 cores and 119 min of CPU time (116.3 min
user and 2.5 min system), 1453 s of it in the luzbin sign-off run, and
prints each deck bench's time (README, section 2.1). It first runs ``make
typical``, the README's first command, on its clean checkout, which drew the
CSA, compiled the logic and counted two hits in each bin of the sort bench
at tt. The testmode bench, with the sequencer in d_cosim and its clock made
inside Icarus, took 849 s of CPU over its four corners and 218 s at its
longest, against 4360 s and 1123 s in the .ci/run of commit ad46db7, so it
no longer sets the floor of the wall time. The trim bench's 30 mismatch
samples add 766 s of CPU and the trim_sweep bench 284 s. The times of the
run folders show that the scurves command ran for 623 s from the end of the
deck benches, the last 10 min of it alone, and so set the end of the
sign-off run. Both configurations ended SIGNOFF PASS. The clone sat outside
the folder that holds the lock, so the lock check was not applicable there,
and ``signoff lock`` in the main checkout gave LOCK PASS (0 of 6 locked files
missing or changed). The earlier run of commit ad46db7 took 26.6 min and
156 min of CPU.

2.12 Crossings
^^^^^^^^^^^^^^

``make crossings`` runs each block's shortest bench at four corners that the
locked ones do not cover, from a configuration outside signoff/ so that CI
does not run it.

The four corners are ss at 0 C and 1.7 V, ff at 70 C and 1.7 V, ss at 70 C
and 1.7 V with res and cap low, and ff at 0 C and 1.9 V with res and cap
high. The results are listed below, from one run of the target on the
extracted CSA at commit 2d0e76d.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 0 C, 1.7 V
     - ff, 70 C, 1.7 V
     - ss, passives low
     - ff, passives high
   * - enc (noise)
     - 162.1 e-
     - 177.4 e-
     - 174.1 e-
     - 168.7 e-
   * - tail (pulse)
     - 0.48 %
     - 0.64 %
     - 0.22 %
     - 0.81 %
   * - CSA phase margin, lowest of 0.2 to 1 pF (csa_loop)
     - 80.4 deg
     - 79.2 deg
     - 82.1 deg
     - 78.8 deg
   * - rest-level loop phase margin (csa_rest_loop)
     - 65.5 deg
     - 68.4 deg
     - 68.3 deg
     - 63.1 deg
   * - shaper phase margin (shaper_loop)
     - 106.4 deg
     - 104.3 deg
     - 95.5 deg
     - 110.3 deg
   * - start-up (startup)
     - 23.7 us
     - 24.0 us
     - 21.0 us
     - 26.3 us
   * - power (power)
     - 0.778 mW
     - 0.812 mW
     - 0.791 mW
     - 0.905 mW
   * - comparator trips 1 to 4 below the baseline (offset)
     - 32.3, 92.0, 161.9, 251.6 mV
     - 28.8, 88.5, 158.7, 249.6 mV
     - 32.8, 92.8, 162.8, 252.5 mV
     - 29.2, 89.3, 159.0, 249.2 mV
   * - sensor gain, test gain (inject)
     - 20.68, 21.23 mV/fC
     - 19.88, 20.35 mV/fC
     - 22.25, 19.68 mV/fC
     - 18.70, 22.11 mV/fC
   * - nearest test charge to a threshold (inject)
     - 1.19 fC
     - 1.34 fC
     - 1.32 fC
     - 1.07 fC

Every block works at every crossing, and every row that these benches read
is met. The enc_stretch figure, which CI judges at tt alone, is met at every
crossing, with 177.4 e- at ff, 70 C and 1.7 V the highest. The nearest test
charge comes 1.07 fC from a threshold at ff with the passives high, where
the test gain is 18 % above the sensor gain, which is the least margin on
the 1 fC of the test-mode row seen here. Power at ff with the passives high
and 1.9 V is 0.905 mW, the highest seen, against the power row's 1 mW at tt.

2.13 Test mode through the sequencer (R23, R24)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The testmode bench runs rtl/luzbin_selftest.sv and the channel's binning
logic in Icarus through d_cosim (benches/sequencer.spice) in place of the PWL
strobes and the binning copy. The deck sets N = 4, S and W on the
sequencer's inputs, raises start once a group, moves test_lo between groups
while the sequencer is idle, and reads each group's counts through the
sequencer, after one read with N = 0 before the first group. In the CI run
of section 2.11 every injection is counted in its bin at every corner, and
the nearest test charge is 1.15 fC from a threshold (ss_cold).

``make testmode-step`` runs the bench at ss_cold, its slowest corner, at its
2 ns step and at 1 ns (schematic CSA, commit 0699495, with the clock made
inside Icarus). The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 22 20 28 14

   * - step
     - counts
     - nearest test charge
     - comparator crossings (ns)
     - run time
   * - 2 ns
     - 4, 4, 4, 4, none misbinned
     - 0.73709 fC
     - 34.24, 46.78, 47.80, 47.80
     - 172 s
   * - 1 ns
     - 4, 4, 4, 4, none misbinned
     - 0.74004 fC
     - 34.58, 46.91, 47.90, 47.90
     - 351 s

On the schematic CSA at ss_cold the nearest test charge is 0.74 fC from a
threshold, under the 1 fC that the specification asks of each test charge.
The commit before the trim and the clock change gives the same 0.7396 fC
(``signoff sim`` of testmode at ss_cold on the schematic, commit 6185513),
so neither change moved it. The test_mode row simulates the extracted CSA,
and its distances are those of the CI run of section 2.11. The gap between
the two views was not followed further in this release.

The halved step moves the nearest distance by 0.003 fC and each crossing by
at most 0.34 ns and doubles the run time, so the bench keeps its 2 ns step.
The sort bench keeps its 1 ns step and has no record of its own.

2.14 The CSA with its pole-zero network (R25, R26, R27, R33)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The twelve M_f copies and C_pz moved from the shaper into the CSA, whose
output to the shaper is now x. layout/csa.py reads every size and unit count
from circuits/csa.spice. M_f sits in the centre of one row of the thirteen
PFETs with a dummy at each end, and C_pz's 24 units share one MIM array with
Cf and C_inj, three rows of nine with C_inj in the centre, ringed by
dummies. ``signoff run signoff/csa.toml`` in the CI run of section 2.11
passes drc, lvs (97 devices and 12 ports), pex and the CSA's rows, and the
cell is 137.3 um by 168.9 um, 23,186 um², inside the 25,000 um² goal.

The tail under mismatch (row tail_mismatch, 30 samples at tt) is at most
1.29 % of the peak in the same run. The rest-level loop, opened at xfb
by benches/csa_rest_loop.sp, keeps 64.1 degrees of phase margin at its
worst corner (ss_cold), with the unity gain near 3 MHz.

fault_pz_copies now patches circuits/csa.spice. The script draws the
patched netlist, so lvs still matches (85 devices, checked on a patched copy
with ``signoff run signoff/csa.toml --only lvs,drc,pex``), and the tail row
catches the fault at every corner (2.75 to 3.37 % of the peak in the CI run).

The extracted CSA's feedback time constant is 9.5 % above the schematic's,
because every MIM unit extracts about 3.5 fF between its plates beyond its
model. That lowered the peak gain at tt to 19.6 mV/fC and left a 9.7 fC sort
hit under threshold 3 at ss_hot, so R_i was lengthened from 490 to 540
squares (*Design failures*, note 33).

2.15 Chain model on pile-up (R29)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The model bench drives a pile-up train into the model and the transistors:
16 and 3 fC, 10 and 2 fC, 16 and 6 fC and 6 and 2 fC, the smaller hit 100,
150, 200 and 300 ns after the larger. The first model, with two real
shaper poles and an OTA pole, was 4.88 % of the largest peak away from the
transistors at tt (*Design failures*, note 31). With the shaper as two pole
pairs, each with its own Q, the largest gap is 0.62 % at ss_hot
in the CI run of section 2.11 (row model_pileup, at most 2 % at every
corner).

2.16 Channel logic power and area (R30, R31)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The sequencer left the channel for the array's edge, and the channel's
binning logic now clocks its capture only while a comparator is high and a
few cycles after, and each counter only when it increments, through
sky130_fd_sc_hd__dlclkp cells. The flow bench runs the channel logic and the
sequencer as two designs, with zero violations and positive setup and hold
slack at the slow and fast corners. For the channel logic it prints its die
area and its power at tt from a gate-level run of its power testbench in
Icarus, whose switching activity OpenSTA reads: idle, and under a 5 Mcps hit
train (248 hits sent, 106 counted). The figures of the CI run of section
2.11 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - figure
     - value
   * - channel logic die area (goal at most 12,000 um²)
     - 8,931.2 um²
   * - channel logic power at tt, idle
     - 74.1 uW
   * - channel logic power at tt, 5 Mcps
     - 108.9 uW
   * - analog idle power at tt (row power)
     - 0.848 mW
   * - channel power, analog plus logic at 5 Mcps (goal at most 1 mW)
     - 0.957 mW

The clock network is 65 % of the logic's power at 5 Mcps in the same
report. The first synchroniser stage of the four hits and the clock gates
themselves run on the free clock. The channel power goal keeps only 4.3 %,
under 5 %. Its cause is the configuration register, whose two clock gates
(eight in the channel logic, against six before) and the clock tree that
feeds them add 11.0 uW idle and 11.7 uW at 5 Mcps against the .ci/run of
commit ad46db7, with cfg_shift and cfg_load held low in both power runs.
The register's 42 flip-flops also raised the die area from 6,621.9 um². The
power report gives no split by block.

2.17 Tester, threshold 4 and trim (R36, R37, R42, R43)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The tester now plans each channel's scan from the nominal depths and its
test gain alone, with a coarse pass over nominal +-1.5 fC in 0.1 fC steps
and a fine pass of 0.01 fC steps around each coarse 50 % point, on eight
copies of the chain model that carry offsets drawn with a fixed seed from
the offset rows' sigma. Each threshold is held to the same channel's dense
S-curve. In ``signoff sim signoff/luzbin.toml scurves --corner
tt,ss_cold,ss_hot,ff_cold -j 4`` at commit 964d000 (chain model fitted to
the extracted CSA at each corner) the tester found all 32
thresholds at every corner within 0.0094 fC of the dense S-curves, and the
trim step put every trimmed threshold within 0.039 fC of its die mean with
no code at either end (datasheet, sections 9.5 and 9.8).

``make threshold4`` (commit a66c2d1) found the cause of R37. The noise moves
threshold 4's 50 % point by 0.007 fC only. Near its trip, hit 4 is high for
less than one clock period, and the strobes are synchronous with the clock
that samples the hits, so the smallest charge counted moves over 0.106 fC
with the strobes' phase (datasheet, section 9.7). The tester is therefore
judged against each channel's own dense S-curve through the same binning.
Sensor hits arrive at any phase, so for them thresholds 3 and 4 lie within
that span. A capture that holds a hit for a whole clock period, or strobes
dithered against the clock, was not built in this release.

The comparator's 5-bit trim (datasheet, section 12) has an LSB of 0.058 to
0.089 fC over the corners and a reach of 0.865 fC or more, so its LSB is
larger than the 0.05 fC planned, because ff_cold sets the unit size. The
trim search computes each code from the LSB and one untrimmed trip and
checks it with one trimmed trip (R42). The trim_load bench loads four codes
through the configuration register in d_cosim and reads them back.
``make trim-corners`` (commit 778557d), which loads the codes found at tt on
the same samples at ss_hot and ff_cold, left threshold 2 at ss_hot with a
trimmed sigma of 0.053 fC, over the 0.05 fC that the tt row holds. That run
gates nothing and is recorded in the datasheet, section 12.3.

3. Open results
---------------

Every row of the specification is met at every corner in the CI run of
section 2.11, with the CSA extracted, and so are the stretch rows with a
limit at tt, the project rows and the goals. At ss_hot the ENC stays over the
180 e- stretch figure (180.5 e-, section 2.3), where no row judges it. The
first CI run of this release missed the sort row at ss_hot by one hit, which
R_i of 540 squares repaired (*Design failures*, note 33). The shaper, comparator,
threshold string and injector are not drawn yet, and the high-rate mode
(R32, R34, R41, R44) is not built. Each is listed in signoff/pending.

Earlier S-curve runs left threshold 4 as a listed miss of the tester
(commits cce664d and 2d0e76d). With the unaided scan and each channel's own
dense S-curve as its reference, the tester now finds every threshold at
every corner, and the phase effect behind the old miss is recorded in
section 2.17. On the schematic CSA at ss_cold the nearest test charge is
0.74 fC from a threshold (section 2.13), while the extracted CSA that the
test_mode row simulates keeps more than 1 fC.

The multi-hit transient benches (linearity, sort, testmode, inject) run
with a 1 or 2 ns step. The model bench found peaks off by up to 5% at 1 ns
in a run of four hits (*Design failures*, note 23). Rerun once with a 0.2 ns
step (``signoff sim`` on copies of the decks, tree of commit 099675c,
extracted CSA), the inject bench at tt gave a sensor gain of 19.82 mV/fC, a test gain
of 20.37 mV/fC and the nearest test charge 1.35 fC from a threshold, as at
1 ns, and the linearity bench at ff_cold gave an INL of 0.29% against 0.20%
at 1 ns. The single-hit noise and pulse benches agreed with a 0.2 ns step to
0.1%. The sort and testmode benches have not been rerun at 0.2 ns.

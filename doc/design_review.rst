.. ---------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ---------------------------------------------------------------------------

Design review findings
======================

1. Findings
-----------

The plan review raised eleven findings, R1 to R11, each with a failing case
and a fix that is now in the plan ("luzbin plan review"). The table below
gives each finding's severity, the fix as built and the run or test that
covers it. Runs marked "with the corner work" are not recorded here yet,
although their rows already run at every corner in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 30 26

   * - finding
     - failing case
     - severity
     - fix as built
     - run or test
   * - R1
     - MIM perimeter term spreads the gain from 0.82 to 1.27 of typical, so
       hits land in the wrong bin
     - serious
     - Cf, C_inj and C_pz from one 5 x 5 um cap_mim_m3_1 unit, taps at 4, 9,
       15 and 25 of 32, sort and test charges of the plan
     - sort bench at every corner (row sort), testmode bench printing each
       test peak's distance to its nearest threshold; corner review with the
       corner work
   * - R2
     - standard PMOS input pairs need over 1.9 V at ss, 0 C
     - serious
     - pfet_01v8_lvt pairs in the shaper OTA and the comparators
     - ``make review-op`` at ss_cold (section 2.1), startup row at every
       corner
   * - R3
     - return to 2 % misses 300 ns at ss_hot with tau 30 ns
     - serious
     - tau 25 ns, C_pz from the Cf unit
     - pulse bench at every corner (row tail); run at 1 pF, ss_hot with
       the corner work
   * - R4
     - with no sensor leakage M_f turns off and the CSA sits at its rail
     - serious
     - keeper sink at ``in`` mirrored from ib_fb (w=0.42 l=4)
     - ``make review-leakage`` (section 2.2)
   * - R5
     - the supply ramp makes every comparator fire once
     - moderate
     - binning counters held in reset until released after start-up
     - sort bench from the supply ramp, counts read before the first hit;
       startup row checks no hit is left asserted
   * - R6
     - integral counters give a negative bin under pile-up
     - moderate
     - per-event binning, counted when ``hit[1]`` falls
     - ``make review-logic``, the pile-up sequence of the logic testbench
       (section 2.4)
   * - R7
     - shaper output leaves the OTA's range at ff_cold
     - moderate
     - 20 mV/fC at typical
     - linearity bench at every corner (row inl) printing the OTA output
       margin; corner review with the corner work
   * - R8
     - PZ copies leave saturation on a 16 fC hit
     - moderate
     - copy V_SD about 0.3 V, W/L of M_f and the copies 20
     - linearity bench printing one copy's V_SD and V_DSsat; ff_cold review
       with the corner work
   * - R9
     - noise table about 40 % low at L = 0.15 um
     - moderate
     - input device L = 0.5 um, W = 40 um
     - ``make review-noise`` (section 2.3), noise bench at every corner (row
       enc)
   * - R10
     - body effect pushes vgf to ground
     - moderate
     - wells of M_f and its copies on the CSA output, the replica's on V_x
     - ``make review-op`` at ss_cold (section 2.1)
   * - R11
     - test mode overruns the CI time
     - moderate
     - injections 12 us apart with the keeper
     - .ci/run prints its wall time and each bench's (section 2.5)

2. Recorded runs
----------------

All runs are on the schematic, with the sensor at 0.5 pF and 1 nA unless
stated.

2.1 Operating point at ss_cold (R2, R10)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``make review-op`` prints the operating point of the whole channel at rest.
The values at ss_cold, 1.7 V, 0 C are listed below. Every tail source keeps at
least 100 mV.

.. list-table::
   :header-rows: 1

   * - quantity
     - ss_cold
     - tt
   * - CSA source mirror V_SD
     - 0.305 V
     - 0.384 V
   * - CSA output sink V_DS
     - 0.281 V
     - 0.291 V
   * - shaper OTA tail V_SD
     - 0.242 V
     - 0.458 V
   * - comparator tails V_SD, thresholds 1 to 4
     - 0.426 to 0.604 V
     - 0.660 to 0.833 V
   * - comparator hysteresis source V_DS
     - 0.209 V
     - 0.217 V
   * - vgf, which is also the bias sink's V_DS
     - 0.459 V
     - 0.405 V
   * - CSA output at rest
     - 1.166 V
     - 1.038 V

The shaper OTA tail is only 3 mV above its V_DSsat at ss_cold, although its
V_SD is well over 100 mV. The CSA output rests 0.13 V higher at ss_cold than
at tt, which costs the headroom that the sort bench misses there (section 3).

2.2 Leakage (R4)
^^^^^^^^^^^^^^^^

``make review-leakage`` sweeps a DC leakage from 0 to 10 nA at tt and runs the
testmode bench with no leakage and C_det 0.2 pF at tt and ss_hot. The sweep
gives the levels below.

.. list-table::
   :header-rows: 1

   * - leakage
     - CSA output
     - in
     - shaper baseline
   * - 0
     - 1.018 V
     - 0.709 V
     - 0.698 V
   * - 1 nA
     - 1.038 V
     - 0.709 V
     - 0.696 V
   * - 5 nA
     - 1.075 V
     - 0.709 V
     - 0.689 V
   * - 10 nA
     - 1.099 V
     - 0.709 V
     - 0.680 V

With no leakage the CSA holds its operating point, and all sixteen test
injections are counted in their bins at tt and at ss_hot (0 misbinned). The
nearest test peak is 0.97 fC from a threshold at tt and 0.83 fC at ss_hot.
The shaper baseline falls 1.8 mV per nA of leakage, because the twelve PZ
copies pass twelve times the leakage through R_i. At 10 nA the thresholds
move by about 0.9 fC.

2.3 Input device length (R9)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``make review-noise`` runs the noise bench at tt with the chosen device and
with a copy of the CSA whose input device is W = 28 um, L = 0.15 um, the
weak-inversion width of the plan. The copy keeps the junction areas of the
40 um device. The ENC is 274 e- at L = 0.5 um and 302 e- at L = 0.15 um.

2.4 Pile-up in the logic (R6)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``make review-logic`` runs the logic testbench in Icarus. Its sequence hit1
up, hit2 up, hit2 down, hit2 up, hit2 down, hit1 down counts one hit in bin 2.
The testbench made 75 checks with no failure.

2.5 CI time (R11)
^^^^^^^^^^^^^^^^^

.ci/run prints its wall time, the sign-off run's and each bench's. On a clean
clone at commit b09f03a it took 12.6 min on 8 cores, 754 s of it in the
sign-off run. The longest testmode run took 666 s, within the bench's
25 minute limit. The README's results section lists every bench.

3. Open results
---------------

The CI run of section 2.5 left the following open, on the schematic. Each is
listed in the project's pending list with its figure.

- The sort bench at ss_cold counts one 16 fC hit in bin 3. The CSA output
  piles up under ten hits 300 ns apart from its higher rest level (failure 11
  in doc/failures.rst).
- At ss_cold and ss_hot the 3.2 fC test peaks come 0.86 fC from threshold 2
  against the 1 fC that the test_mode row asks. The injected charge gives
  about 4 % more peak than the same charge from the sensor, and the shaper
  baseline sits 4 mV below vth_hi.
- The ENC of 274 e- at tt misses the 180 e- stretch figure.

.. ---------------------------------------------------------------------------
.. failures.rst  design failures met and their fixes
.. ---------------------------------------------------------------------------

Design failures
===============

Each entry gives the failure as it was seen in simulation, its cause and the
fix that is now in the circuit or bench. Every figure is from the schematic,
at tt unless a corner is named, in the bench that the entry names.

1. CSA output cascode
---------------------

A standard pfet_01v8 cascode in the CSA output branch left no headroom for a
16 fC step. Its threshold is near 1 V, so its gate had to sit too low. The
cascode is a pfet_01v8_lvt.

2. Mirror ratios with unequal fingers
-------------------------------------

The first bias mirrors mixed finger widths between the reference and the
copies, and the currents came out off their ratios. Every mirror now repeats
the reference finger, so the ratio is the finger count.

3. Shaper gain short
--------------------

The first R_i gave less than 20 mV/fC, because the OTA's finite gain leaves an
error at the summing node. R_i was lengthened. It was set again after entry 7.

4. Feedback replica starved by the bench
----------------------------------------

With ib_fb fed through 10 MOhm, the whole 10 nA flowed into the source
resistance and the M_f replica got none. vgf rose to 0.71 V and the CSA output
sat at 1.31 V with the cascode in triode, so the loop gain was near 35 dB
(csa_loop bench). The fixture feeds ib_fb through 10 GOhm.

5. Fold node too low
--------------------

The cascode gate diode (w=1 l=2) put the fold node at vdd - 0.61 V, so the
output cascode had 0.15 V across it at rest and went into triode on large
hits (linearity bench). The diode is w=4 l=0.5, which puts the fold node
near vdd - 0.38 V.

6. Bias noise through the 32x mirror
------------------------------------

The first ENC came to about 960 e- (noise bench). The noise of the CSA's bias reference was
copied 32 times into the fold node by the source mirror, and 2.5 times into
the output branch by the sink. Both mirror gates are now RC filtered (200 kOhm
and 3.2 pF, 400 kOhm and 0.8 pF), which brought the ENC to 320 e-.

7. Gain read from a long sensor pulse
-------------------------------------

A 25 ns sensor pulse lost about 4% of its peak to ballistic deficit against
the 25 ns shaping, so the sensor gain and the injection gain differed by that
much and the test charges came within 0.8 fC of a threshold (linearity and
testmode benches). The benches use a 5 ns sensor pulse, and R_i was set for
20 mV/fC with it. The offset bench kept a 25 ns trapezoid until a review of
its deck found it. With the 5 ns triangle its pulse gain rose by about 1.7 %
and each offset sigma moved by less than 0.01 fC (30 samples).

8. CSA loop over-compensated
----------------------------

The first output compensation capacitor, 0.4 pF, put the CSA loop crossover
at 99 MHz with C_det 0.2 pF and 37 MHz with 1 pF (csa_loop bench at tt), far
under the 200 MHz of the plan, so the CSA rise time moved with C_det. It is
now one 98 fF MIM plate, which gives 205 MHz and 73 degrees at 0.2 pF and
78 MHz and 98 degrees at 1 pF.

9. Trip points lost in a DC sweep
---------------------------------

The offset bench first found the trip points with a DC sweep of the level
shift. Under the kit's compatibility mode (ngbehavior hsa), ngspice fell back
to gmin stepping at every sweep point, so each point was solved afresh and the
comparator's hysteresis state was lost. The trips came out on the wrong side
of the threshold, about 11 mV from the true ones, and a mismatch sample took
over two minutes. The level shift is now a 2 mV/us ramp in a transient, which
keeps the state and agrees within 0.1 mV with a ramp of ten times finer time
steps. A sample takes about 12 s.

10. Logic bridges at a tie before the ramp
------------------------------------------

The sort bench at ff_cold stopped at its first time point with "too many
analog/event-driven solution alternations". Every node is at 0 V before the
supply ramp, and the bridges into Icarus compared the hit outputs with half
the supply at an exact tie, so each Newton step flipped them. The bridge
threshold now sits 10 mV above half the supply, and the bench runs at every
corner.

11. CSA pile-up at ss_cold
--------------------------

The sort bench at ss_cold counts one of its two 16 fC hits in bin 3. The CSA
output rests at 1.17 V there against 1.04 V at tt, because its level follows
the V_SG of the lvt follower that sets V_x. The sort sequence sends ten hits
300 ns apart, and M_f does not discharge Cf between them, so the output had
climbed to 1.35 V before the second 16 fC hit and stopped at 1.44 V, short of
the step, and the shaper peak fell below threshold 4. This stays open for the
corner work, where the CSA rest level has to be held near 1.0 V at every
corner.

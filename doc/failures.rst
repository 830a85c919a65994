.. ---------------------------------------------------------------------------
.. failures.rst  design failures met and their fixes
.. ---------------------------------------------------------------------------

Design failures
===============

Each entry gives the failure as it was seen in simulation, its cause and the
fix that is now in the circuit or bench. Every figure is at tt unless a
corner is named, in the bench that the entry names. Entries 1 to 14 and 17 to
21 are from the schematic, the layout figures of entry 15 from the extraction
of `signoff run signoff/csa.toml` on the layout of that time, and entries 16
and 22 from the channel with the CSA extracted (``make check`` of commit
2b44af3 for entry 22).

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

The sort bench at ss_cold counted one of its two 16 fC hits in bin 3, and two
once the CSA was at 200 uA. The CSA output rested at 1.17 V there against
1.04 V at tt, because its level followed the V_SG of the lvt follower that
set V_x. The sort sequence sends ten hits 300 ns apart, and M_f does not
discharge Cf between them, so the 16 fC hit on the pile-up reached 1.44 V
with the PMOS cascode 0.18 V into triode. A resistor offset fed by a fixed
current was rejected, because the resistor corner alone would move the rest
by 55 mV the wrong way at ss and ff. A small OTA now holds V_x at vref times
17/11 through a divider of unit res_high_po resistors, so the output rests at
1.01 to 1.03 V at every corner, and the sort bench bins every hit at every
corner.

12. Fold source short of its current
------------------------------------

The first 41-finger fold source gave 195 uA instead of 225 uA. Its
reference diode sat at about 0.8 V of V_SD against 0.3 to 0.45 V at the
source, and at L = 0.5 um channel-length modulation took the difference. The
reference current was raised to 6.5 uA.

13. Output ceiling set by the cascode's V_DSsat
-----------------------------------------------

With the w=20 lvt PMOS cascode at 26 uA its V_DSsat was 0.135 V, which put
the output ceiling at 1.25 V at ss_cold, under the 1.31 V pile-up peak. The
cascode is w=120 in 12 fingers, and its bias diode was widened with it. An
lvt bias diode was tried as well and dropped, because the fold V_SD then
rose from cold to hot and the ss_hot ceiling fell to 1.26 V.

14. Test-charge distance read through the nominal charge
--------------------------------------------------------

The testmode bench referred the gap between a test peak and a threshold to
the input through the nominal test charge. That mixed the test gain with the
sensor gain, which differ by the MIM corner (C_inj moves with Cf, but the
sensor charge does not), and it reported 0.86 fC at ss. The gap in volts is
now divided by the sensor gain of a 10 fC hit in the same run.

15. Layout rules met while drawing the CSA
------------------------------------------

The first drawn CSA failed DRC and LVS in several small ways, each mended in
the layout script:

- Vias placed on the device generators' pad centres fell on a 2.5 nm grid.
  Every centre is snapped to 5 nm.
- The metal3 landing under each via3 was 0.16 um2, under the 0.24 um2
  minimum area. It is 0.4 x 0.62 um.
- Short multi-finger devices get their gate contacts alternately above and
  below, which left half the gates open in LVS. Both rows are barred.
- A MIM beside a MOS terminal column broke the MIM-to-metal3 spacing. The
  columns keep 1 um more clearance.
- With every device bottom-aligned, each stub climbed past the 1200 um filter
  resistor and the wiring came to 6842 fF, 240 fF of it on `in`. The devices
  now hang from the channel and the resistors sit in a lower row, which gives
  about 1050 fF in all and 5.6 fF from `in` to ground.
- Magic read about 2.6 fF more per Cf unit than the MIM model, from metal4
  over the bottom plate, which the model already includes. A narrow metal4
  strip over each top plate brings the excess to about 1 fF a unit.

16. Device probes on the extracted CSA
--------------------------------------

Once the CSA was drawn, the sort bench stopped with "no such vector as
source_margin". The extracted CSA is flat, with each finger a numbered
device, so the bench's probes of the fold source's and cascode's V_DSsat
found nothing. The sort bench now prints node voltages on every run, and
the saturation margins only when it runs on the schematic with
probe_devices=1 (`make review-headroom`).

17. Shaper OTA pair too short
-----------------------------

With the wider lvt pair at L = 0.5 um the OTA had too little DC gain, so the
summing node was no longer a virtual ground. The gain fell 8% and the tail
rose to 3.5% at ss_hot (pulse bench). The pair is L = 1 um.

18. OTA and bias noise above the shaping band
---------------------------------------------

At tt the first reworked OTA loop crossed over at 105 MHz, and 36.6 of the
39 e- of the shaper's bias mirror came from above 20 MHz (noise split). A
1.7 pF load at the OTA output holds the loop near 12 MHz, and the tail
mirror's gate is RC filtered near 130 kHz.

19. Tail ringing with a slow OTA
--------------------------------

With 1.8 pF at 0.69 mS the OTA loop was at 8.6 MHz, and C_pz rang against
the summing node's rising input impedance. The output overshot by 4.8 mV at
250 ns and the tail reached 1.77% at ss_hot once tau was raised by 15%. The
load is scaled with the pair's g_m, so the loop stays near 11 MHz or more.

20. Baseline lifted by the mirror's V_DS mismatch
-------------------------------------------------

On the first shaper rework the sort bench counted the 9.7 fC hit after a
16 fC hit in bin 2 at ss_hot. The OTA load's output device sat 0.12 V lower
in V_DS than its diode, which lifted the baseline by 2.5 mV, and with the
residue of the 16 fC hit the 9.7 fC peak passed threshold 3 by only 12.6 mV.
The output device is 3% wider, which cancels the offset, and R_i was
lengthened to 490 squares to restore the gain.

21. Scratch runs without the kit's compatibility mode
-----------------------------------------------------

Decks run by hand with plain `ngspice -b` lacked the `ngbehavior=hsa`
setting that signoff gives every run, and their currents came out about 5%
off, with one false sort result. Every recorded figure is from `signoff sim`
or `signoff run`.

22. Test injections on an unsettled channel
-------------------------------------------

With the bias filters of the rework the channel takes up to 28 us to settle
from the supply ramp, and the testmode bench's first group at 30 us saw a
baseline still 2 mV low at ss_cold. The first test peak came 1.10 fC from
threshold 2, and the distance read from the baseline before the group hid
part of that. The counters now leave reset at 40 us and the first group
starts at 45 us, and every peak is read from the settled baseline before
the closing sensor hit, which gives the gap to each tap as the comparator
sees it.

23. Shaper peaks with a 1 ns time step
--------------------------------------

The chain model's first transistor run of four sensor hits 1.5 us apart,
with a 1 ns maximum step (the model bench's hits deck at tt, extracted CSA,
run outside signoff from its run folder), gave 19.73 to 20.61 mV/fC from hit to hit, and
reltol=1e-4 or the gear method at the same step did not settle the spread.
At 0.2 ns the four hits gave 19.59 to 19.69 mV/fC, and 0.05 ns and reltol=1e-4
at 0.1 ns agreed with 0.2 ns to 0.01%. The model bench's transistor run now
uses a 0.2 ns step. The noise and pulse benches, whose single hit comes at
10 us, were run once at tt with a 0.2 ns step (``signoff sim`` on copies of
their decks, tree of commit 099675c, extracted CSA) and gave the CI figures to
0.1% (enc 169.73 e-, tail 0.369%). Of the multi-hit benches, inject at tt
gave the same gains and nearest test charge at 0.2 ns as at 1 ns, and
linearity at ff_cold an INL of 0.29% against 0.20%. Sort and testmode were
not rerun at 0.2 ns.

24. Chain model fitted in the frequency domain
----------------------------------------------

The first chain model fitted the shaper's poles to the measured transfer
from the sensor to the shaper output in magnitude and phase. Its unit pulse
came out 2.8% above the pulse of the measured transfer at tt and ss_hot
(the transfer runs of the model bench, extracted CSA, fitted outside the bench),
because two equal shaper poles and one OTA pole cannot follow the measured
peak, which is narrower. The shaper's time constants are now fitted to the
measured unit pulse over 3 us, and its gain is then set so that the model's
peak equals the measured pulse's peak. The model then agrees with the
transistors to 0.3 to 0.8% (row model_peak).

25. Stiff terms in the Verilog-A model
--------------------------------------

With a second-order OTA term the fit returned a damping of 30, which puts one
pole near 3 ps. ngspice's trapezoidal rule at a 1 ns step then gave model
peaks up to 3% off (the model's hits deck at ss_hot, run outside signoff). The CSA rise and the OTA are first-order terms now, and the model runs
at a 0.5 ns step, which agrees with 0.1 ns to under 0.1%.

26. S-curves centred on the DC trip points
------------------------------------------

The first S-curve runs (``make scurves`` at commit 1679446, model) placed
each threshold's steps within 0.12 fC of the model's DC trip point, and thresholds 3 and 4 never crossed 50% there at tt,
ss_cold and ff_cold. A pulse must stay past the trip point for about one
comparator time constant (21 ns), which only its peak does, so the charge
that trips a comparator lies up to 0.17 fC above the DC figure, more for the
larger thresholds. Each run now first finds the smallest test charge that
trips each comparator with the noise off, in 0.01 fC steps, and centres that
threshold's steps on it.

27. Strobe decision of the sequencer at the slow corner
-------------------------------------------------------

The first sequencer compared its 16-bit period count with the width and the
spacing in the cycle that decides the strobe, and the stock flow missed
setup by 1.15 ns at ss, -40 C, 1.60 V with the 5% derate (flow bench at
commit dcfad4b, routed logic). The period and the
strobe now count down and each decision compares a count with a constant,
which gave +1.295 ns at the slow corner with the same behaviour cycle for
cycle.

28. Count-rate runs with the logic in the loop
----------------------------------------------

The first count-rate run took the binning logic through d_cosim, and 200 us
of input took 180 s (the model at ss_hot, run outside signoff), most of it in the 100 MHz clock and the 64 count bits.
The rate runs now sample the model's four comparator outputs on the clock's
10 ns grid and form events and bins by the binning logic's rule (an event is
a run of samples with hit 1 high, its bin the highest comparator seen high in
it), which takes 9 s for the same input. The logic itself is checked by the
logic bench and runs in the S-curves.

29. A slip in R_i that the tail row missed at ff_cold
-----------------------------------------------------

The first candidate for the shaper's planted fault drew R_i with 980
squares instead of 490. It doubled the model's shaper gain parameter and
failed the tail row at tt, ss_cold and ss_hot, but at ff_cold the tail was
0.58% and the row passed (``signoff sim`` of pulse and model on a patched
copy of commit 2307da7, extracted CSA). The planted fault became C_i drawn
18 um square, which fails the tail row at every corner.

30. Slow-corner setup of the counters and unconstrained comparator inputs
-------------------------------------------------------------------------

The first flow run on the binning logic missed setup by 0.193 ns at the slow
corner, because the platform's adder map built each 16-bit counter
increment as a chain of half adders. The flow now leaves ADDER_MAP_FILE
empty, so synthesis builds a faster increment. The same run reported hit
and rst_n as unconstrained, because a set_max_delay from a port with no
input delay does not constrain it. Those ports now get an input delay of 0
under their 2 ns bound (flow bench on luzbin_binning, routed logic).


31. Chain model off the transistors on pile-up
----------------------------------------------

The first pile-up train on the model bench (a small hit 100 to 300 ns after
a larger one) put the model's waveform up to 4.88 % of the largest peak away
from the transistors' at tt, at 13.02 us (``signoff sim`` of model on the
schematic CSA, before commit e812cb2). Its isolated peaks agreed within 1 %.
The model drew the shaper as two real poles and an OTA pole, but the CR and
RC poles interact through the OTA's summing node, and the OTA's loop rings
slightly, so the model's leading edge came 16 mV low and its tail slow. A fit
of the transistors' unit pulse at tt gave a 5.1 % largest error for that
structure, 2.6 % for one pole pair and 0.2 % for two. The model's shaper is
now two pole pairs, each with its own Q, and the gap is 0.63 to 0.82 % over
the four corners (same bench, commit e812cb2, schematic CSA).

32. S-curve runs stalled on the model's pole-zero node
------------------------------------------------------

With the shaper fitted as two pole pairs, ``make scurves`` stopped at about
352 us with "Timestep too small" on the model's pole-zero node (schematic
CSA, commit e812cb2). That node was a pure derivative of the CSA's rise,
so each edge of the test-charge train put a step on it that the time step
could not follow. The zero is now applied at the end of the chain, where
the last pair's slope already holds the derivative, so the model has no
node that is only a derivative. The model's figures did not move (model
bench at tt, pile-up gap 0.676 % before and after).

33. A 9.7 fC hit in bin 2 at ss_hot with the CSA redrawn
--------------------------------------------------------

The first CI run with the CSA redrawn around its pole-zero network
misbinned one hit of the sort bench at ss_hot (commit 49dfa0e). The 9.7 fC
hit that follows a 16 fC hit by 300 ns peaked 166.8 mV below the baseline,
and threshold 3 did not trip. The same hit 300 ns after a 1 fC hit reached
169.7 mV and tripped, so the trip with the comparator's lag lay between the
two. The extracted CSA gives 9.5 % more feedback time constant than its
schematic, because every MIM unit extracts about 3.5 fF between its plates
beyond its model (6.7 fF across the two Cf units, 86.6 fF across the 24 C_pz
units), so the peak gain at tt was 19.6 mV/fC against the 20 mV/fC that R_i
was set for on the schematic. With that parasitic removed from a copy of
the extracted netlist, the hit reached 174.2 mV. R_i is now 540 squares
instead of 490. On the ss_hot sort deck of that CI run, with the extracted
CSA, the hit then peaks at 174.8 mV and all ten hits are binned (515 squares
gave 170.8 mV, a margin too thin to keep). The CI run of section 2.11 of the
design review holds the sort row at every corner with it.

34. Single long trim devices in another length bin
--------------------------------------------------

To save four devices in each comparator, bits 0 and 1 of the trim were
tried as single PMOS devices 28 um and 14 um long in place of four and two
7 um units in series. The kit's pfet_01v8 is binned by length (4 to 8 um
holds the 7 um unit, 8 to 20 um the next bin), so the 14 um device takes
other model parameters than the unit and its ratio to the unit is not held,
and 28 um lies beyond the last bin, where ngspice stops with "could not
find a valid modelname". The stacked units are kept, because every trim
device then shares the unit's bin.

35. The configuration register stays unknown inside d_cosim
-----------------------------------------------------------

A trial deck that ran rtl/luzbin_config.sv in d_cosim, with rst_n low from
time zero and released at 2 us, read every trim bit as 0 for the whole run
instead of code 16. The register's clocks are gated off until the tester
shifts or loads, so only a falling rst_n sets it, and d_cosim passes no edge
at time zero, so the register never left its unknown state. Every d_cosim
deck now takes rst_n high for 0.1 us at the start and low again before the
supply has settled, as a power-on reset would, and the trim_load bench reads
the loaded codes back from the bridges.

36. Threshold 4 found above its trip charge by the tester
---------------------------------------------------------

The tester's S-curves on the chain model put threshold 4 0.051 fC or more
above the model's noiseless trip charge (``make scurves`` at commit
2d0e76d), while thresholds 1 to 3 agreed within 0.05 fC. The cause is the
phase of the strobes against the clock that samples the hits, not the
model. Near its trip, hit 4 is high for less than one clock period, and the
binning counts a hit only if it is high across a rising clock edge. The
injections are synchronous with that clock, so the charge at which
threshold 4 is first counted depends on where the edges fall within its
pulse. With the noise off it lies between 12.039 and 12.145 fC as the
strobes move by 0 to 8 ns against the edges (``make threshold4`` at commit
a66c2d1, tt).

Two things hid this. The noiseless trip charge of the earlier runs was the
smallest charge at which hit 4 crossed half the supply, however briefly,
which the binning does not count. On the tt parameters of ``signoff sim
signoff/luzbin.toml model`` at commit eac2e4f it gave 12.031 fC. And the
sequencer ran inside ngspice through d_cosim, at a phase of its own. On the
same parameters, the S-curve code of commit eac2e4f, limited to threshold 4
(0.01 fC steps, N = 25), put the 50 % point at 12.150 fC, and with the
noise off it counted no hit 4 from 12.04 to 12.11 fC, as the new runs do
with the strobes 2 ns later (12.145 fC). The noise and the comparator's lag
under noise move the 50 % point by 0.007 fC only. The S-curves now run the
logic in Icarus on the sampled hits, and the tester is judged against each
channel's dense S-curve through the same binning at the same phase, which
is the threshold the channel bins with for its injections (datasheet,
section 9.7).

37. The trim's carry from code 15 to 16 closer to a missing code than sized
----------------------------------------------------------------------------

The units of the trim were sized for a 0.20 LSB spread of the step from
code 15 to 16, 5 sigma from a missing code. On the nominal channel every
carry of the trim sweep came out short, the MSB's by 0.02 to 0.16 LSB over
the four comparators and corners (commit 5dcecc8), so the margin was
nearer 4 sigma. The step was then measured on 26 mismatch samples at tt
with a copy of the trim deck that loads codes 16 and 15 alone: its spread
was 0.21 LSB as sized, but its mean was 0.88 LSB and its smallest 0.13 LSB
of the 104 comparators. The output of the trim's NMOS mirror is now 1.5 %
wider than its diode (w=2.03 um against 2 um, in the same model bin),
which lifts that step by 0.24 LSB, and the trim bench measures the step on
every sample (row trim_carry).

38. A trim window too short to settle at ss_hot
-----------------------------------------------

The codes found at tt, loaded at ss_hot (commit 3cd0da4), gave one sample
whose step from code 15 to 16 came out at -0.04 LSB, a missing code, where
the same sample gave 0.89 LSB at tt and 0.69 LSB at ff_cold. Each window of
the trim benches lifted the comparator input 60 mV, moved it to the window's
start and rested only 1 us before its ramp, and the code 15 window started
4.5 mV short of the trip. With the rest lengthened to 3 us, or the window
started 15 mV short, that step is 0.82 or 0.78 LSB, so the trip had come
out about 1.4 mV late. Every window now rests 3 us. The comparator thus
recovers slowly at ss_hot from an overdrive towards release, at least with
bits 0 to 3 on. No hit train has been run on a trimmed channel yet.

39. A trim window that started too close to the trip
----------------------------------------------------

With the 3 us rest of note 38 (commit 778557d), the codes found at tt,
loaded at ff_cold, gave one sample whose step from code 15 to 16 came out
at -0.23 LSB. The same sample gave 0.91 LSB at tt and 0.85 LSB at ss_hot,
and with its code 15 window started 15 mV short of the trip instead of
4.5 mV, its smallest step at ff_cold is 1.09 LSB, so that trip had come out
about 1.8 mV late. The code 15 window now starts 15 mV short of the trip
and the trimmed window 12 mV short of its prediction. The trim sweep's
windows still start 4 mV short of each code's line and were not run again.

40. The model channels trimmed the wrong way
--------------------------------------------

The first S-curve run with the trim LSB measured on the transistors
(``signoff sim`` of scurves at every corner, commit e9953c8) stopped at
ss_cold: "threshold 4: the curve is at 100 % at its lowest charge, 10.8 fC".
The model moved each trip voltage by the code less 16 times a positive
LSB, so a higher code made the threshold shallower, while on the
transistors a higher code raises the trip charge. The tester's probe at code
24 then moved threshold 4 at ss_cold down by about 0.6 fC, below the coarse
span. The trim step itself still converged at the other corners, because it
takes each channel's slope from its own two probes, which hid the sign.
chain_model.py now hands the model the LSB with the sign of the circuit,
and the rerun at commit 964d000 found every threshold at every corner.

41. Test charges judged against the taps
----------------------------------------

The test charges 2.9, 6.0, 10.0 and 15.0 fC were chosen, and held by the
testmode bench, by each test peak's distance to the depth of the nearest
tap, which gave 1.15 fC at worst. A comparator fires only past its tap, by
its trip point on a slow input (hysteresis and offset) and by the overdrive
that a short pulse needs, so a charge above a threshold is nearer to it than
the tap says. At ff with the passives low C_inj is about 47 fF and the
charges shrink, and at 70 C threshold 2 fires about 0.1 fC higher than at
ff_cold. The test_distance bench (``signoff sim`` at commit 35dbcce, CSA
extracted), which bisects each firing threshold on 2 ns detector pulses,
put the 6.0 fC charge 0.873 fC above threshold 2 at ff, 1.7 V, 70 C with
the passives low, 0.905 fC at 1.9 V and 0.985 fC at ff_cold. CI had judged
the tap distance at the locked corners only, and the crossing run at ff,
70 C, 1.7 V had typical passives. The charges are now 3.2, 6.5, 10.5 and
16.0 fC, each near the middle of its window over the six corners of the
test_distance rows, and the nearest pair is 1.31 fC apart (``signoff sim``
of test_distance at commit ac10238, CSA extracted).

* ----------------------------------------------------------------------------
* binning.spice  bench copy of the channel logic in Icarus
* ----------------------------------------------------------------------------

.subckt binning vdd vss rst_n hit1 hit2 hit3 hit4 cnt1 cnt2 cnt3 cnt4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4

* ------------------------------------------------------------------ inputs
* The threshold is half the supply, taken by a B source so that nothing is
* drawn from vdd. It sits 10 mV higher, because before the supply ramp every
* node is at 0 V and an exact tie makes the bridges alternate until the
* transient fails to start.
bhalf     half    0       v = 0.5 * (v(vdd) + v(vss)) + 10m
ain       [%vd(rst_n half) %vd(hit4 half) %vd(hit3 half) %vd(hit2 half) %vd(hit1 half)]
+         [drst dhit4 dhit3 dhit2 dhit1] binning_in
.model binning_in adc_bridge in_low=0 in_high=0

* ------------------------------------------------------------------ logic
* Ports follow the Verilog order, each vector most significant bit first.
* Keep sim_args on one line with simulation="ivlng" and starting with $ROOT,
* because signoff swaps that path for a link in its run folder. ngspice lowers
* the case of sim_args and hangs when vvp finds no file, so a run by hand needs
* ROOT exported and a link named $root to the project root in its folder.
* Run `make build` first. The configuration register resets only on a
* falling rst_n, because its clocks are gated off, and d_cosim passes no
* edge at time zero, so a bench must take rst_n high and low again.
alogic    [drst dhit4 dhit3 dhit2 dhit1]
+         [c1_15 c1_14 c1_13 c1_12 c1_11 c1_10 c1_9 c1_8
+          c1_7  c1_6  c1_5  c1_4  c1_3  c1_2  c1_1 c1_0
+          c2_15 c2_14 c2_13 c2_12 c2_11 c2_10 c2_9 c2_8
+          c2_7  c2_6  c2_5  c2_4  c2_3  c2_2  c2_1 c2_0
+          c3_15 c3_14 c3_13 c3_12 c3_11 c3_10 c3_9 c3_8
+          c3_7  c3_6  c3_5  c3_4  c3_3  c3_2  c3_1 c3_0
+          c4_15 c4_14 c4_13 c4_12 c4_11 c4_10 c4_9 c4_8
+          c4_7  c4_6  c4_5  c4_4  c4_3  c4_2  c4_1 c4_0
+          dt1_4 dt1_3 dt1_2 dt1_1 dt1_0 dt2_4 dt2_3 dt2_2 dt2_1 dt2_0
+          dt3_4 dt3_3 dt3_2 dt3_1 dt3_0 dt4_4 dt4_3 dt4_2 dt4_1 dt4_0] binning_logic
.model binning_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/channel_logic.vvp"]

* ------------------------------------------------------------------ trim bits
atrim     [dt1_4 dt1_3 dt1_2 dt1_1 dt1_0 dt2_4 dt2_3 dt2_2 dt2_1 dt2_0
+          dt3_4 dt3_3 dt3_2 dt3_1 dt3_0 dt4_4 dt4_3 dt4_2 dt4_1 dt4_0]
+         [q1_4 q1_3 q1_2 q1_1 q1_0 q2_4 q2_3 q2_2 q2_1 q2_0
+          q3_4 q3_3 q3_2 q3_1 q3_0 q4_4 q4_3 q4_2 q4_1 q4_0] trim_out
.model trim_out dac_bridge out_low=0 out_high={vdd}
xpins
+ q1_0 q1_1 q1_2 q1_3 q1_4 q2_0 q2_1 q2_2 q2_3 q2_4
+ q3_0 q3_1 q3_2 q3_3 q3_4 q4_0 q4_1 q4_2 q4_3 q4_4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim_pins

* ------------------------------------------------------------------ count bits
aout      [c1_15 c1_14 c1_13 c1_12 c1_11 c1_10 c1_9 c1_8
+          c1_7  c1_6  c1_5  c1_4  c1_3  c1_2  c1_1 c1_0
+          c2_15 c2_14 c2_13 c2_12 c2_11 c2_10 c2_9 c2_8
+          c2_7  c2_6  c2_5  c2_4  c2_3  c2_2  c2_1 c2_0
+          c3_15 c3_14 c3_13 c3_12 c3_11 c3_10 c3_9 c3_8
+          c3_7  c3_6  c3_5  c3_4  c3_3  c3_2  c3_1 c3_0
+          c4_15 c4_14 c4_13 c4_12 c4_11 c4_10 c4_9 c4_8
+          c4_7  c4_6  c4_5  c4_4  c4_3  c4_2  c4_1 c4_0]
+         [a1_15 a1_14 a1_13 a1_12 a1_11 a1_10 a1_9 a1_8
+          a1_7  a1_6  a1_5  a1_4  a1_3  a1_2  a1_1 a1_0
+          a2_15 a2_14 a2_13 a2_12 a2_11 a2_10 a2_9 a2_8
+          a2_7  a2_6  a2_5  a2_4  a2_3  a2_2  a2_1 a2_0
+          a3_15 a3_14 a3_13 a3_12 a3_11 a3_10 a3_9 a3_8
+          a3_7  a3_6  a3_5  a3_4  a3_3  a3_2  a3_1 a3_0
+          a4_15 a4_14 a4_13 a4_12 a4_11 a4_10 a4_9 a4_8
+          a4_7  a4_6  a4_5  a4_4  a4_3  a4_2  a4_1 a4_0] binning_out
.model binning_out dac_bridge out_low=0 out_high=1 out_undef=0.5

* ------------------------------------------------------------------ counts
* 1 mV per count against ground. An unknown bit reads as half a weight, so a
* count that is not a whole number of mV shows an unknown counter.
bcnt1     cnt1    0       v = 1m * (v(a1_0) + 2*v(a1_1) + 4*v(a1_2) + 8*v(a1_3)
+         + 16*v(a1_4) + 32*v(a1_5) + 64*v(a1_6) + 128*v(a1_7)
+         + 256*v(a1_8) + 512*v(a1_9) + 1024*v(a1_10) + 2048*v(a1_11)
+         + 4096*v(a1_12) + 8192*v(a1_13) + 16384*v(a1_14) + 32768*v(a1_15))
bcnt2     cnt2    0       v = 1m * (v(a2_0) + 2*v(a2_1) + 4*v(a2_2) + 8*v(a2_3)
+         + 16*v(a2_4) + 32*v(a2_5) + 64*v(a2_6) + 128*v(a2_7)
+         + 256*v(a2_8) + 512*v(a2_9) + 1024*v(a2_10) + 2048*v(a2_11)
+         + 4096*v(a2_12) + 8192*v(a2_13) + 16384*v(a2_14) + 32768*v(a2_15))
bcnt3     cnt3    0       v = 1m * (v(a3_0) + 2*v(a3_1) + 4*v(a3_2) + 8*v(a3_3)
+         + 16*v(a3_4) + 32*v(a3_5) + 64*v(a3_6) + 128*v(a3_7)
+         + 256*v(a3_8) + 512*v(a3_9) + 1024*v(a3_10) + 2048*v(a3_11)
+         + 4096*v(a3_12) + 8192*v(a3_13) + 16384*v(a3_14) + 32768*v(a3_15))
bcnt4     cnt4    0       v = 1m * (v(a4_0) + 2*v(a4_1) + 4*v(a4_2) + 8*v(a4_3)
+         + 16*v(a4_4) + 32*v(a4_5) + 64*v(a4_6) + 128*v(a4_7)
+         + 256*v(a4_8) + 512*v(a4_9) + 1024*v(a4_10) + 2048*v(a4_11)
+         + 4096*v(a4_12) + 8192*v(a4_13) + 16384*v(a4_14) + 32768*v(a4_15))

.ends binning

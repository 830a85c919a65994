* ----------------------------------------------------------------------------
* sequencer.spice  self-test sequencer and channel counters in Icarus
* ----------------------------------------------------------------------------

.subckt testmode_logic vdd vss rst_n start
+ p7 p6 p5 p4 p3 p2 p1 p0
+ s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+ w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+ hit1 hit2 hit3 hit4 inject busy done cnt1 cnt2 cnt3 cnt4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4

* ------------------------------------------------------------------ inputs
* The threshold is half the supply, taken by a B source so that nothing is
* drawn from vdd, and 10 mV higher, because an exact tie before the supply
* ramp makes the bridges alternate until the transient fails to start.
bhalf     half    0       v = 0.5 * (v(vdd) + v(vss)) + 10m
ain       [%vd(rst_n half) %vd(start half) %vd(p7 half) %vd(p6 half) %vd(p5 half)
+           %vd(p4 half) %vd(p3 half) %vd(p2 half) %vd(p1 half) %vd(p0 half) %vd(s15 half)
+           %vd(s14 half) %vd(s13 half) %vd(s12 half) %vd(s11 half) %vd(s10 half) %vd(s9 half)
+           %vd(s8 half) %vd(s7 half) %vd(s6 half) %vd(s5 half) %vd(s4 half) %vd(s3 half)
+           %vd(s2 half) %vd(s1 half) %vd(s0 half) %vd(w15 half) %vd(w14 half) %vd(w13 half)
+           %vd(w12 half) %vd(w11 half) %vd(w10 half) %vd(w9 half) %vd(w8 half) %vd(w7 half)
+           %vd(w6 half) %vd(w5 half) %vd(w4 half) %vd(w3 half) %vd(w2 half) %vd(w1 half)
+           %vd(w0 half) %vd(hit4 half) %vd(hit3 half) %vd(hit2 half) %vd(hit1 half)]
+         [drst dstart dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 ds15
+           ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3
+           ds2 ds1 ds0 dw15 dw14 dw13 dw12 dw11 dw10 dw9 dw8 dw7
+           dw6 dw5 dw4 dw3 dw2 dw1 dw0 dhit4 dhit3 dhit2 dhit1] logic_in
.model logic_in adc_bridge in_low=0 in_high=0

* ------------------------------------------------------------------ logic
* Ports follow the Verilog order, each vector most significant bit first.
* Keep sim_args on one line with simulation="ivlng" and starting with $ROOT,
* because signoff swaps that path for a link in its run folder. Run `make
* build` first. The configuration register resets only on a falling rst_n,
* because its clocks are gated off, and d_cosim passes no edge at time zero,
* so a bench must take rst_n high and low again.
alogic    [drst dstart dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 ds15
+           ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3
+           ds2 ds1 ds0 dw15 dw14 dw13 dw12 dw11 dw10 dw9 dw8 dw7
+           dw6 dw5 dw4 dw3 dw2 dw1 dw0 dhit4 dhit3 dhit2 dhit1]
+         [dinject dbusy ddone c1_15 c1_14 c1_13 c1_12 c1_11 c1_10 c1_9 c1_8 c1_7 c1_6 c1_5 c1_4 c1_3
+           c1_2 c1_1 c1_0 c2_15 c2_14 c2_13 c2_12 c2_11 c2_10 c2_9 c2_8 c2_7 c2_6 c2_5 c2_4 c2_3
+           c2_2 c2_1 c2_0 c3_15 c3_14 c3_13 c3_12 c3_11 c3_10 c3_9 c3_8 c3_7 c3_6 c3_5 c3_4 c3_3
+           c3_2 c3_1 c3_0 c4_15 c4_14 c4_13 c4_12 c4_11 c4_10 c4_9 c4_8 c4_7 c4_6 c4_5 c4_4 c4_3
+           c4_2 c4_1 c4_0 dt1_4 dt1_3 dt1_2 dt1_1 dt1_0 dt2_4 dt2_3 dt2_2 dt2_1 dt2_0
+           dt3_4 dt3_3 dt3_2 dt3_1 dt3_0 dt4_4 dt4_3 dt4_2 dt4_1 dt4_0] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/testmode_logic.vvp"]

* ------------------------------------------------------------------ strobe and status
aflags    [dinject dbusy ddone] [inject_d busy done] flag_out
.model flag_out dac_bridge out_low=0 out_high={vdd}
rinject   inject_d inject 100

* ------------------------------------------------------------------ trim bits
atrim     [dt1_4 dt1_3 dt1_2 dt1_1 dt1_0 dt2_4 dt2_3 dt2_2 dt2_1 dt2_0
+           dt3_4 dt3_3 dt3_2 dt3_1 dt3_0 dt4_4 dt4_3 dt4_2 dt4_1 dt4_0]
+         [q1_4 q1_3 q1_2 q1_1 q1_0 q2_4 q2_3 q2_2 q2_1 q2_0
+           q3_4 q3_3 q3_2 q3_1 q3_0 q4_4 q4_3 q4_2 q4_1 q4_0] trim_out
.model trim_out dac_bridge out_low=0 out_high={vdd}
xpins
+ q1_0 q1_1 q1_2 q1_3 q1_4 q2_0 q2_1 q2_2 q2_3 q2_4
+ q3_0 q3_1 q3_2 q3_3 q3_4 q4_0 q4_1 q4_2 q4_3 q4_4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim_pins

* ------------------------------------------------------------------ held counts
acount    [c1_15 c1_14 c1_13 c1_12 c1_11 c1_10 c1_9 c1_8 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+           c2_15 c2_14 c2_13 c2_12 c2_11 c2_10 c2_9 c2_8 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+           c3_15 c3_14 c3_13 c3_12 c3_11 c3_10 c3_9 c3_8 c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0
+           c4_15 c4_14 c4_13 c4_12 c4_11 c4_10 c4_9 c4_8 c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0]
+         [a1_15 a1_14 a1_13 a1_12 a1_11 a1_10 a1_9 a1_8 a1_7 a1_6 a1_5 a1_4 a1_3 a1_2 a1_1 a1_0
+           a2_15 a2_14 a2_13 a2_12 a2_11 a2_10 a2_9 a2_8 a2_7 a2_6 a2_5 a2_4 a2_3 a2_2 a2_1 a2_0
+           a3_15 a3_14 a3_13 a3_12 a3_11 a3_10 a3_9 a3_8 a3_7 a3_6 a3_5 a3_4 a3_3 a3_2 a3_1 a3_0
+           a4_15 a4_14 a4_13 a4_12 a4_11 a4_10 a4_9 a4_8 a4_7 a4_6 a4_5 a4_4 a4_3 a4_2 a4_1 a4_0] count_out
.model count_out dac_bridge out_low=0 out_high=1 out_undef=0.5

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

.ends testmode_logic

* ------------------------------------------------------------------ tester settings
* A setting holds first until move1, then value1 until move2 and so on, as
* the tester writes it while the sequencer is idle. Each bit is a PWL with
* 2 ns edges between 0 and vdd.
.func bit_of(value, index) {floor(floor(value + 0.5) / pow(2, index))
+ - 2 * floor(floor(value + 0.5) / pow(2, index + 1))}

.subckt setting_bit bit vss params: index=0 first=0 value1=0 value2=0 value3=0 value4=0 move1=1 move2=2 move3=3 move4=4
vbit      bit     vss     pwl(0 {vdd * bit_of(first, index)}
+ {move1} {vdd * bit_of(first, index)} {move1 + 2n} {vdd * bit_of(value1, index)}
+ {move2} {vdd * bit_of(value1, index)} {move2 + 2n} {vdd * bit_of(value2, index)}
+ {move3} {vdd * bit_of(value2, index)} {move3 + 2n} {vdd * bit_of(value3, index)}
+ {move4} {vdd * bit_of(value3, index)} {move4 + 2n} {vdd * bit_of(value4, index)})
.ends setting_bit

.subckt setting8 b7 b6 b5 b4 b3 b2 b1 b0 vss
+ params: first=0 value1=0 value2=0 value3=0 value4=0 move1=1 move2=2 move3=3 move4=4
xb7       b7      vss     setting_bit index=7 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
xb6       b6      vss     setting_bit index=6 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
xb5       b5      vss     setting_bit index=5 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
xb4       b4      vss     setting_bit index=4 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
xb3       b3      vss     setting_bit index=3 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
xb2       b2      vss     setting_bit index=2 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
xb1       b1      vss     setting_bit index=1 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
xb0       b0      vss     setting_bit index=0 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
.ends setting8

.subckt setting16 b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vss
+ params: first=0 value1=0 value2=0 value3=0 value4=0 move1=1 move2=2 move3=3 move4=4
xb15      b15     vss     setting_bit index=15 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
xb14      b14     vss     setting_bit index=14 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
xb13      b13     vss     setting_bit index=13 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
xb12      b12     vss     setting_bit index=12 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
xb11      b11     vss     setting_bit index=11 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
xb10      b10     vss     setting_bit index=10 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
xb9       b9      vss     setting_bit index=9 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
xb8       b8      vss     setting_bit index=8 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
xb7       b7      vss     setting_bit index=7 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
xb6       b6      vss     setting_bit index=6 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
xb5       b5      vss     setting_bit index=5 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
xb4       b4      vss     setting_bit index=4 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
xb3       b3      vss     setting_bit index=3 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
xb2       b2      vss     setting_bit index=2 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
xb1       b1      vss     setting_bit index=1 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
xb0       b0      vss     setting_bit index=0 first={first} value1={value1} value2={value2} value3={value3} value4={value4}
+ move1={move1} move2={move2} move3={move3} move4={move4}
.ends setting16

* ----------------------------------------------------------------------------
* fixture.spice  bench sources, detector model and output loads
* ----------------------------------------------------------------------------
* Bias currents enter through 10 MOhm (ib_fb through 10 GOhm, because its
* 10 nA would otherwise flow into the source resistance), references through
* 100 Ohm. The detector is 0.5 pF with its leakage drawn out of `in`. The
* leakage's shot noise 2qI comes from a 1 kOhm resistor held at 27 C whose
* noise current is scaled into `in`, because a current source makes none.

.subckt fixture vdd vss in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi
+ hit1 hit2 hit3 hit4 params: cdet=0.5p ileak=1n

* ------------------------------------------------------------------ detector
cdet      in      vss     {cdet}
ileak     in      vss     dc {ileak}
vshot     shot    vss     dc 0
rshot     shot    vss     1k temp=27
fshot     in      vss     vshot {sqrt(1.602177e-19 * ileak * 1k / (2 * 1.380649e-23 * 300.15))}

* ------------------------------------------------------------------ bias currents
ibcsa     vss     ib_csa  dc 10u
rbcsa     ib_csa  vss     10meg
ibsh      vss     ib_sh   dc 5u
rbsh      ib_sh   vss     10meg
ibcmp     vss     ib_cmp  dc 5u
rbcmp     ib_cmp  vss     10meg
ibfb      vss     ib_fb   dc 10n
rbfb      ib_fb   vss     10g

* ------------------------------------------------------------------ references
vthhi     thhi_s  vss     dc 0.70
rthhi     thhi_s  vth_hi  100
vthlo     thlo_s  vss     dc 0.38
rthlo     thlo_s  vth_lo  100
vtsthi    tsthi_s vss     dc 1.2
rtsthi    tsthi_s test_hi 100

* ------------------------------------------------------------------ hit loads
xload1    hit1 vss vss vdd vdd hitb1 sky130_fd_sc_hd__inv_1
xload2    hit2 vss vss vdd vdd hitb2 sky130_fd_sc_hd__inv_1
xload3    hit3 vss vss vdd vdd hitb3 sky130_fd_sc_hd__inv_1
xload4    hit4 vss vss vdd vdd hitb4 sky130_fd_sc_hd__inv_1
.ends fixture

* ------------------------------------------------------------------ trim codes
* Comparator k's bit i is trimk_i. Each bit follows the bench's vdd or vss
* through trim_pins, so a supply ramp brings the code up with it. Codes must
* be whole numbers from 0 to 31.

.subckt trim_drive vdd vss
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4
+ params: code1=16 code2=16 code3=16 code4=16

* ------------------------------------------------------------------ comparator 1
e1_0      s1_0    vss     vdd vss {floor(code1/1) - 2*floor(code1/2)}
e1_1      s1_1    vss     vdd vss {floor(code1/2) - 2*floor(code1/4)}
e1_2      s1_2    vss     vdd vss {floor(code1/4) - 2*floor(code1/8)}
e1_3      s1_3    vss     vdd vss {floor(code1/8) - 2*floor(code1/16)}
e1_4      s1_4    vss     vdd vss {floor(code1/16) - 2*floor(code1/32)}

* ------------------------------------------------------------------ comparator 2
e2_0      s2_0    vss     vdd vss {floor(code2/1) - 2*floor(code2/2)}
e2_1      s2_1    vss     vdd vss {floor(code2/2) - 2*floor(code2/4)}
e2_2      s2_2    vss     vdd vss {floor(code2/4) - 2*floor(code2/8)}
e2_3      s2_3    vss     vdd vss {floor(code2/8) - 2*floor(code2/16)}
e2_4      s2_4    vss     vdd vss {floor(code2/16) - 2*floor(code2/32)}

* ------------------------------------------------------------------ comparator 3
e3_0      s3_0    vss     vdd vss {floor(code3/1) - 2*floor(code3/2)}
e3_1      s3_1    vss     vdd vss {floor(code3/2) - 2*floor(code3/4)}
e3_2      s3_2    vss     vdd vss {floor(code3/4) - 2*floor(code3/8)}
e3_3      s3_3    vss     vdd vss {floor(code3/8) - 2*floor(code3/16)}
e3_4      s3_4    vss     vdd vss {floor(code3/16) - 2*floor(code3/32)}

* ------------------------------------------------------------------ comparator 4
e4_0      s4_0    vss     vdd vss {floor(code4/1) - 2*floor(code4/2)}
e4_1      s4_1    vss     vdd vss {floor(code4/2) - 2*floor(code4/4)}
e4_2      s4_2    vss     vdd vss {floor(code4/4) - 2*floor(code4/8)}
e4_3      s4_3    vss     vdd vss {floor(code4/8) - 2*floor(code4/16)}
e4_4      s4_4    vss     vdd vss {floor(code4/16) - 2*floor(code4/32)}
xpins
+ s1_0 s1_1 s1_2 s1_3 s1_4 s2_0 s2_1 s2_2 s2_3 s2_4
+ s3_0 s3_1 s3_2 s3_3 s3_4 s4_0 s4_1 s4_2 s4_3 s4_4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim_pins
.ends trim_drive

* ------------------------------------------------------------------ register outputs
* Each trim bit reaches its comparator through 1 kOhm, as from a register
* output, whatever drives it in the bench.

.subckt trim_pins
+ d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4
+ d3_0 d3_1 d3_2 d3_3 d3_4 d4_0 d4_1 d4_2 d4_3 d4_4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4
r1_0      d1_0    trim1_0 1k
r1_1      d1_1    trim1_1 1k
r1_2      d1_2    trim1_2 1k
r1_3      d1_3    trim1_3 1k
r1_4      d1_4    trim1_4 1k
r2_0      d2_0    trim2_0 1k
r2_1      d2_1    trim2_1 1k
r2_2      d2_2    trim2_2 1k
r2_3      d2_3    trim2_3 1k
r2_4      d2_4    trim2_4 1k
r3_0      d3_0    trim3_0 1k
r3_1      d3_1    trim3_1 1k
r3_2      d3_2    trim3_2 1k
r3_3      d3_3    trim3_3 1k
r3_4      d3_4    trim3_4 1k
r4_0      d4_0    trim4_0 1k
r4_1      d4_1    trim4_1 1k
r4_2      d4_2    trim4_2 1k
r4_3      d4_3    trim4_3 1k
r4_4      d4_4    trim4_4 1k
.ends trim_pins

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

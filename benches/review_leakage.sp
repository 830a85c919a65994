* ----------------------------------------------------------------------------
* review_leakage.sp  CSA and shaper operating point against leakage
* ----------------------------------------------------------------------------
* The fixture's leakage is set to zero and a swept source stands in for it.

.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/channel.spice

* ------------------------------------------------------------------ channel
vdd       vdd     0       dc {vdd}
xfix      vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi
+ hit1 hit2 hit3 hit4 fixture cdet=0.5p ileak=0
xch       vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi test_hi 0
+ hit1 hit2 hit3 hit4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 channel
xtrim     vdd 0
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim_drive
isweep    in      0       dc 0

.control
set num_threads=1
dc isweep 0 10n 0.5n

* ------------------------------------------------------------------ 0, 1, 5 and 10 nA
meas dc csa_0na  find v(xch.csa) at=0
meas dc in_0na   find v(in)      at=0
meas dc sh_0na   find v(xch.sh)  at=0
meas dc csa_1na  find v(xch.csa) at=1n
meas dc in_1na   find v(in)      at=1n
meas dc sh_1na   find v(xch.sh)  at=1n
meas dc csa_5na  find v(xch.csa) at=5n
meas dc in_5na   find v(in)      at=5n
meas dc sh_5na   find v(xch.sh)  at=5n
meas dc csa_10na find v(xch.csa) at=10n
meas dc in_10na  find v(in)      at=10n
meas dc sh_10na  find v(xch.sh)  at=10n
.endc
.end

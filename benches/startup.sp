* ----------------------------------------------------------------------------
* startup.sp  channel settling from a supply ramp
* ----------------------------------------------------------------------------

.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/channel.spice

* ------------------------------------------------------------------ channel
vdd       vdd     0       pwl(0 0 10u {vdd})
xfix      vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi
+ hit1 hit2 hit3 hit4 fixture cdet=0.5p ileak=1n
xch       vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi test_hi 0
+ hit1 hit2 hit3 hit4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 channel
xtrim     vdd 0
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim_drive

.control
set num_threads=1
save v(vdd) v(xch.sh) v(hit1) v(hit2) v(hit3) v(hit4) v(xch.csa) v(in)
tran 10n 120u

* ------------------------------------------------------------------ final values
meas tran final  avg v(xch.sh)  from=110u to=120u
meas tran rail   avg v(vdd)     from=110u to=120u
meas tran csa_v  avg v(xch.csa) from=110u to=120u
meas tran in_v   avg v(in)      from=110u to=120u

* ------------------------------------------------------------------ last time out of band
let output = v(xch.sh)
let flag1  = v(hit1)
let flag2  = v(hit2)
let flag3  = v(hit3)
let flag4  = v(hit4)
source $ROOT/benches/measure/settle.ctl
print settle_us
.endc
.end

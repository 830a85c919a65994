* ----------------------------------------------------------------------------
* power.sp  idle channel power from a transient
* ----------------------------------------------------------------------------
* Bias currents count at vdd, as their mirrors in the readout are supplied
* from it, and so does the string current drawn from vth_hi.

.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/channel.spice

* ------------------------------------------------------------------ channel
vdd       vdd     0       dc {vdd}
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
save v(vdd) i(vdd) i(v.xfix.vthhi)
tran 10n 20u

* ------------------------------------------------------------------ figures
meas tran supply_v avg v(vdd)          from=15u to=20u
meas tran supply_a avg i(vdd)          from=15u to=20u
meas tran string_a avg i(v.xfix.vthhi) from=15u to=20u
let bias_a   = 10u + 5u + 5u + 10n
let supply_ua = -1e6 * supply_a
let total_mw = 1e3 * supply_v * (-supply_a + bias_a + abs(string_a))
print supply_ua total_mw
.endc
.end

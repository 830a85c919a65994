* ----------------------------------------------------------------------------
* pulse.sp  shaper tail after a 16 fC hit
* ----------------------------------------------------------------------------

.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/channel.spice

.param cdet=0.5p

* ------------------------------------------------------------------ channel
vdd       vdd     0       dc {vdd}
xfix      vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi
+ hit1 hit2 hit3 hit4 fixture cdet={cdet} ileak=1n
xch       vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi test_hi 0
+ hit1 hit2 hit3 hit4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 channel
xtrim     vdd 0
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim_drive

* ------------------------------------------------------------------ hit
* 16 fC as a 5 ns triangle, electrons out of the detector
isensor   in      0       pwl(0 0 10u 0 10.0025u 6.4u 10.005u 0)

.control
set num_threads=1
save v(xch.sh)
tran 1n 12.2u 9u

* ------------------------------------------------------------------ figures
meas tran base   avg v(xch.sh) from=9.5u to=10u
meas tran bottom min v(xch.sh) from=10u to=10.5u
meas tran high   max v(xch.sh) from=10.3u to=12u
meas tran low    min v(xch.sh) from=10.3u to=12u
let peak_mv  = 1000 * (base - bottom)
let tail_pct = 100 * max(abs(high - base), abs(base - low)) / (base - bottom)
print peak_mv tail_pct

* ------------------------------------------------------------------ main pulse late in its return
meas tran at250  find v(xch.sh) at=10.25u
meas tran at300  find v(xch.sh) at=10.3u
let below250_mv = 1000 * (base - at250)
let below300_mv = 1000 * (base - at300)
print below250_mv below300_mv
.endc
.end

* ----------------------------------------------------------------------------
* noise.sp  equivalent noise charge at the shaper output
* ----------------------------------------------------------------------------

.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/channel.spice
.param ileak=1n

* ------------------------------------------------------------------ channel
vdd       vdd     0       dc {vdd}
xfix      vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi
+ hit1 hit2 hit3 hit4 fixture cdet=0.5p ileak={ileak}
xch       vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi test_hi 0
+ hit1 hit2 hit3 hit4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 channel
xtrim     vdd 0
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim_drive

* ------------------------------------------------------------------ hit
* 4 fC for the gain, a 5 ns triangle
isensor   in      0       dc 0 ac 1 pwl(0 0 10u 0 10.0025u 1.6u 10.005u 0)

.control
set num_threads=1

* ------------------------------------------------------------------ output noise
noise v(xch.sh) isensor dec 20 1k 5g
setplot noise2
let noise_uv = 1e6 * onoise_total

* ------------------------------------------------------------------ gain
save v(xch.sh)
tran 1n 11u 9u
meas tran base   avg v(xch.sh) from=9.5u to=10u
meas tran bottom min v(xch.sh) from=10u to=10.5u
let gain_uv_e = 1e6 * (base - bottom) / (4 * 6241.51)
let enc_e     = noise2.noise_uv / gain_uv_e
print gain_uv_e noise2.noise_uv enc_e
.endc
.end

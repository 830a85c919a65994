* ----------------------------------------------------------------------------
* ac.sp  operating point, transfer and noise of the transistor channel
* ----------------------------------------------------------------------------

.include ${header}
.include ${cells}
.include ${stdcells}
.include ${root}/benches/fixture.spice
.include ${root}/circuits/channel.spice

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
isensor   in      0       dc 0 ac 1

.control
set num_threads=1

* ------------------------------------------------------------------ rest levels
op
let csa_rest = v(xch.csa)
let sh_rest  = v(xch.sh)
let tap1     = v(xch.th1)
let tap2     = v(xch.th2)
let tap3     = v(xch.th3)
let tap4     = v(xch.th4)
print csa_rest sh_rest tap1 tap2 tap3 tap4

* ------------------------------------------------------------------ transfer
* from the sensor current to the CSA output and to the shaper output
ac dec 40 1k 1g
wrdata ${data}/transfer.txt v(xch.csa) v(xch.sh)

* ------------------------------------------------------------------ noise
noise v(xch.sh) isensor dec 20 1k 5g
setplot noise2
let noise_rms = onoise_total
print noise_rms
.endc
.end

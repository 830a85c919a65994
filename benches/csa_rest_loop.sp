* ----------------------------------------------------------------------------
* csa_rest_loop.sp  CSA rest-level loop gain and phase margin
* ----------------------------------------------------------------------------
* The rest-level loop is opened between the divider tap `xdiv` and the OTA
* input `xfb` with a Middlebrook probe (a 0 V source and a current source),
* so the operating point stays closed.

.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------------ supply and fixture
vdd       vdd    0       dc {vdd}
xfix      vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi hit1 hit2 hit3 hit4
+ fixture cdet=0.5p ileak=1n

* ------------------------------------------------------------------ loop break
vprobe    xfb    xdiv    dc 0 ac 1
iprobe    0      xfb     dc 0 ac 0

* ------------------------------------------------------------------ channel with the rest level opened
.include $ROOT/benches/channel_open.spice
xch       vdd 0 in in xdiv xfb ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi
+ test_hi 0 hit1 hit2 hit3 hit4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 channel_open
xtrim     vdd 0
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim_drive
cw_xdiv   xdiv   0       2f

* ------------------------------------------------------------------ analysis
.control
set num_threads=1
save v(xfb) v(xdiv) i(vprobe)

* voltage injection, then current injection
ac dec 50 10 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 10 1g

* voltage and current return ratios
let tv    = -ac1.v(xdiv)/ac1.v(xfb)
let iret  = i(vprobe)
let ti    = iret/(1 - iret)

* loop gain, crossover and margin
source $ROOT/benches/measure/loop_margin.ctl
let gain_low = gain[0]
let fc_khz = fc/1e3
echo "pm_deg = $&pm"
echo "fc_khz = $&fc_khz"
echo "loop gain at 10 Hz (dB): $&gain_low"
.endc
.end

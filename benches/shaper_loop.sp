* shaper_loop.sp  shaper OTA loop gain and phase margin
* ----------------------------------------------------------------------------
* The loop is opened between the summing node and the OTA input with a 0 V
* source and a current source at the gate, so the operating point stays
* closed. The loop gain comes from two AC runs (Middlebrook's double
* injection). The CSA and PZ network drive it and the comparators load `sh`.

.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------------ supply and fixture
vdd       vdd    0       dc {vdd}
xfix      vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi hit1 hit2 hit3 hit4
+ fixture cdet=0.5p ileak=1n

* ------------------------------------------------------------------ loop break
vprobe    gate   sum     dc 0 ac 1
iprobe    0      gate    dc 0 ac 0

* ------------------------------------------------------------------ channel with the shaper opened
xcsa      vdd 0 in in csa vth_hi ib_csa ib_fb plate x xfb xfb csa
xinj      vdd 0 plate test_hi test_hi 0                    injector
xshaper   vdd 0 x vth_hi sum gate sh ib_sh                 shaper
xstring   vdd 0 vth_hi vth_lo th1 th2 th3 th4              thresholds
xmbias    ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                          $ as in the channel
xcmp1     vdd 0 th1 sh hit1 ib_cmp trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ comparator
xcmp2     vdd 0 th2 sh hit2 ib_cmp trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ comparator
xcmp3     vdd 0 th3 sh hit3 ib_cmp trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ comparator
xcmp4     vdd 0 th4 sh hit4 ib_cmp trim4_0 trim4_1 trim4_2 trim4_3 trim4_4
+ comparator
xtrim     vdd 0
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim_drive

* ------------------------------------------------------------------ wire loads
cw_in     in     0       10f
cw_csa    csa    0       10f
cw_x      x      0       10f
cw_sh     sh     0       10f
cw_sum    sum    0       2f
cw_th1    th1    0       10f
cw_th2    th2    0       10f
cw_th3    th3    0       10f
cw_th4    th4    0       10f
cw_ib_cmp ib_cmp 0       10f

* ------------------------------------------------------------------ analysis
.control
set num_threads=1
save v(gate) v(sum) v(sh) i(vprobe)

* voltage injection, then current injection
ac dec 50 1k 10g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1k 10g

* voltage and current return ratios
let tv    = -ac1.v(sum)/ac1.v(gate)
let iret  = i(vprobe)
let ti    = iret/(1 - iret)

* loop gain, crossover and margin
source $ROOT/benches/measure/loop_margin.ctl
let gain_low = gain[0]
echo "pm_deg = $&pm"
echo "fc_mhz = $&fc_mhz"
echo "loop gain at 1 kHz (dB): $&gain_low"
.endc
.end

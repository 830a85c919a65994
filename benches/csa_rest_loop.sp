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
xcsa      vdd 0 in in csa vth_hi ib_csa ib_fb plate x xdiv xfb csa
xinj      vdd 0 plate test_hi test_hi 0                    injector
xshaper   vdd 0 x vth_hi sum sum sh ib_sh                  shaper
xstring   vdd 0 vth_hi vth_lo th1 th2 th3 th4              thresholds
xmbias    ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                          $ as in the channel
xcmp1     vdd 0 th1 sh hit1 ib_cmp                         comparator
xcmp2     vdd 0 th2 sh hit2 ib_cmp                         comparator
xcmp3     vdd 0 th3 sh hit3 ib_cmp                         comparator
xcmp4     vdd 0 th4 sh hit4 ib_cmp                         comparator

* ------------------------------------------------------------------ wire loads
cw_in     in     0       10f
cw_csa    csa    0       10f
cw_x      x      0       10f
cw_sh     sh     0       10f
cw_sum    sum    0       2f
cw_xdiv   xdiv   0       2f
cw_th1    th1    0       10f
cw_th2    th2    0       10f
cw_th3    th3    0       10f
cw_th4    th4    0       10f
cw_ib_cmp ib_cmp 0       10f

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

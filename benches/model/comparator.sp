* ----------------------------------------------------------------------------
* comparator.sp  trip points, hysteresis and delay of the comparators
* ----------------------------------------------------------------------------
* The comparators see the channel's own shaper output and thresholds, moved
* by a series source. A slow triangle gives both trip points of each
* comparator, and four steps 20 mV past each trip point give the delays.

.include ${header}
.include ${cells}
.include ${stdcells}
.include ${root}/benches/fixture.spice

* ------------------------------------------------------------------ channel
vdd       vdd     0       dc {vdd}
xfix      vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi hit1 hit2 hit3 hit4
+ fixture cdet=0.5p ileak=1n
xcsa      vdd 0 in in csa vth_hi ib_csa ib_fb plate x xfb xfb csa
xinj      vdd 0 plate test_hi test_hi 0                   injector
xshaper   vdd 0 x vth_hi sum sum sh ib_sh                 shaper
xstring   vdd 0 vth_hi vth_lo th1 th2 th3 th4             thresholds
xmbias    ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp1     vdd 0 th1 sh_cmp hit1 ib_cmp trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ comparator
xcmp2     vdd 0 th2 sh_cmp hit2 ib_cmp trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ comparator
xcmp3     vdd 0 th3 sh_cmp hit3 ib_cmp trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ comparator
xcmp4     vdd 0 th4 sh_cmp hit4 ib_cmp trim4_0 trim4_1 trim4_2 trim4_3 trim4_4
+ comparator
xtrim     vdd 0
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim_drive

* ------------------------------------------------------------------ wire loads
cw_in     in      0       10f
cw_csa    csa     0       10f
cw_x      x       0       10f
cw_sh     sh      0       10f
cw_sum    sum     0       2f
cw_th1    th1     0       10f
cw_th2    th2     0       10f
cw_th3    th3     0       10f
cw_th4    th4     0       10f
cw_ib_cmp ib_cmp  0       10f

* ------------------------------------------------------------------ shift
${sources}

.control
set num_threads=1
save v(sh) v(sh_cmp) v(th1) v(th2) v(th3) v(th4) v(hit1) v(hit2) v(hit3) v(hit4) v(vdd)
tran 5n ${tend} 0 20n
${measures}
.endc
.end

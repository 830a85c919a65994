* ----------------------------------------------------------------------------
* quantizer.spice  channel front end for the comparator benches
* ----------------------------------------------------------------------------
* The instances and wiring of channel.spice up to the shaper output and the
* string taps, with the injector at rest, the comparators' bias diode and
* the wire loads. A deck that includes it places its own comparators
* between sh and th1 to th4, with the trim bits of its choice.

* ------------------------------------------------------------------ supply and fixture
vdd       vdd     0       dc {vdd}
xfix      vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi hit1 hit2 hit3 hit4
+ fixture cdet=0.5p ileak=1n

* ------------------------------------------------------------------ front end
xcsa      vdd 0 in in csa vth_hi ib_csa ib_fb plate x xfb xfb csa
xinj      vdd 0 plate test_hi test_hi 0                   injector
xshaper   vdd 0 x vth_hi sum sum sh ib_sh                 shaper
xstring   vdd 0 vth_hi vth_lo th1 th2 th3 th4             thresholds
xmbias    ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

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

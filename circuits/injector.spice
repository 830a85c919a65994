* ----------------------------------------------------------------------------
* injector.spice  test-charge switches and driver
* ----------------------------------------------------------------------------
* The C_inj bottom plate, drawn in the CSA, rests on test_hi and moves to
* test_lo while inject is high, which puts C_inj (test_hi - test_lo) of
* electron polarity on `in`.
* Inner nets carry 2 fF of estimated wiring.

.subckt injector vdd vss plate test_hi test_lo inject

* ------------------------------------------------------------------ driver
xmdn1     injb  inject vss  vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ minimum length, edges well under 1 ns
xmdp1     injb  inject vdd  vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ twice the NMOS for a centred trip
xmdn2     inj   injb  vss   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdp2     inj   injb  vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------ rest switch to test_hi
* lvt PMOS halves, because a standard PMOS barely turns on at a 0.9 to 1.2 V level
xmrn      plate injb  test_hi vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ small, for little charge on the plate
xmrp      plate inj   test_hi vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ lvt minimum length is 0.35 um

* ------------------------------------------------------------------ inject switch to test_lo
xmin      plate inj   test_lo vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ same as the rest switch
xmip      plate injb  test_lo vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ same as the rest switch

* ------------------------------------------------------------------ wire loads
cwplate   plate vss   2f
cwinj     inj   vss   2f
cwinjb    injb  vss   2f
.ends injector

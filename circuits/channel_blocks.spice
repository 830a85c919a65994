* ----------------------------------------------------------------------------
* channel_blocks.spice  the channel's blocks after the CSA
* ----------------------------------------------------------------------------
* This file must be included inside a subcircuit that holds the CSA, with
* vss as its ground and the twenty trim ports, because the channel and the
* CSA loop bench share it.

* ------------------------------------------------------------------ injector and shaper
xinj      vdd vss plate test_hi test_lo inject            injector
xshaper   vdd vss x vth_hi sum sum sh ib_sh               shaper

* ------------------------------------------------------------------ thresholds
xstring   vdd vss vth_hi vth_lo th1 th2 th3 th4           thresholds

* comparator bias, 5 uA shared by four comparators
xmbias    ib_cmp ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                          $ 2 um long for mirror matching

* ------------------------------------------------------------------ comparators
xcmp1     vdd vss th1 sh hit1 ib_cmp trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ comparator
xcmp2     vdd vss th2 sh hit2 ib_cmp trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ comparator
xcmp3     vdd vss th3 sh hit3 ib_cmp trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ comparator
xcmp4     vdd vss th4 sh hit4 ib_cmp trim4_0 trim4_1 trim4_2 trim4_3 trim4_4
+ comparator

* ------------------------------------------------------------------ wire loads
* Estimates: 10 fF on each net between blocks (about 100 um of met2 at
* 0.1 fF/um) and 2 fF on the longer inner nets of a block.
cw_in     in     vss 10f
cw_csa    csa    vss 10f
cw_x      x      vss 10f
cw_sh     sh     vss 10f
cw_sum    sum    vss 2f
cw_th1    th1    vss 10f
cw_th2    th2    vss 10f
cw_th3    th3    vss 10f
cw_th4    th4    vss 10f
cw_ib_cmp ib_cmp vss 10f

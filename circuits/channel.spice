* ----------------------------------------------------------------------------
* channel.spice  one luzbin photon-counting channel
* ----------------------------------------------------------------------------

.subckt channel vdd vss in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi
+ test_lo inject hit1 hit2 hit3 hit4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4

* ------------------------------------------------------------------ CSA
xcsa      vdd vss in in csa vth_hi ib_csa ib_fb plate x xfb xfb csa

* ------------------------------------------------------------------ injector, shaper, thresholds, comparators
.include channel_blocks.spice
.ends channel

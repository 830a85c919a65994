* ----------------------------------------------------------------------------
* channel.spice  one luzbin photon-counting channel
* ----------------------------------------------------------------------------

.subckt channel vdd vss in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi
+ test_lo inject hit1 hit2 hit3 hit4

* ------------------------------------------------------------------ CSA
xcsa      vdd vss in in csa vth_hi ib_csa ib_fb plate x xfb xfb csa

* ------------------------------------------------------------------ injector, shaper, thresholds, comparators
.include channel_blocks.spice
.ends channel

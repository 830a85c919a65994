* ----------------------------------------------------------------------------
* channel_open.spice  the channel with the CSA's loops brought out
* ----------------------------------------------------------------------------
* The loop benches tie in to gate, or xdiv to xfb, and open the other pair.

.subckt channel_open vdd vss in gate xdiv xfb ib_csa ib_sh ib_cmp ib_fb vth_hi
+ vth_lo test_hi test_lo inject hit1 hit2 hit3 hit4
xcsa      vdd vss in gate csa vth_hi ib_csa ib_fb plate x xdiv xfb csa
.include ../circuits/channel_blocks.spice
.ends channel_open

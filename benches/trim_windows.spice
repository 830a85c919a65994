* ----------------------------------------------------------------------------
* trim_windows.spice  comparators ramped through windows of their own
* ----------------------------------------------------------------------------
* Each shift source first lifts its comparator's input 60 mV above the
* shaper output, so that a trip point moved close to the rest level cannot
* stay latched from the operating point. It then moves to its window's
* start, rests 3 us, and ramps down at 2 mV/us from 5 us on. After a rest
* of 1 us a trip at code 15 at ss_hot still came out about 1.4 mV late. The
* including deck sets from1 to from4, span and rate, and holds the codes in
* xtrim.

vshift1   sh1     sh      pwl(0 0 0.5u 0.06 1.5u 0.06 2u {-from1} 5u {-from1} {5u + span/rate} {-from1 - span})
vshift2   sh2     sh      pwl(0 0 0.5u 0.06 1.5u 0.06 2u {-from2} 5u {-from2} {5u + span/rate} {-from2 - span})
vshift3   sh3     sh      pwl(0 0 0.5u 0.06 1.5u 0.06 2u {-from3} 5u {-from3} {5u + span/rate} {-from3 - span})
vshift4   sh4     sh      pwl(0 0 0.5u 0.06 1.5u 0.06 2u {-from4} 5u {-from4} {5u + span/rate} {-from4 - span})
xcmp1     vdd 0 th1 sh1 hit1 ib_cmp trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ comparator
xcmp2     vdd 0 th2 sh2 hit2 ib_cmp trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ comparator
xcmp3     vdd 0 th3 sh3 hit3 ib_cmp trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ comparator
xcmp4     vdd 0 th4 sh4 hit4 ib_cmp trim4_0 trim4_1 trim4_2 trim4_3 trim4_4
+ comparator
xtrim     vdd 0
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim_drive

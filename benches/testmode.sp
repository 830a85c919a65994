* ----------------------------------------------------------------------------
* testmode.sp  sixteen test injections through the whole channel
* ----------------------------------------------------------------------------
* Four injections at each of 2.9, 6.0, 10.0 and 15.0 fC, then a 10 fC sensor
* hit, after the counts are read, for the sensor gain of this run. C_inj is
* one 53.05 fF MIM unit at tt.

.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/binning.spice
.param cdet=0.5p ileak=1n

* ------------------------------------------------------------------ timing
* The counters leave reset and the first group starts once the channel has
* settled from the supply ramp, which takes up to 28 us. Each injection waits
* for the CSA's return to within 2 mV of its rest after the release edge,
* which the inject bench measures. At ss_cold, the slowest corner, that takes
* 4.0, 5.0, 6.0 and 7.2 us for the four charges, so with the 1 us strobe the
* groups are 6, 7, 8 and 9 us apart.
.param g1=45u  s1=6u
.param g2={g1 + 4*s1}  s2=7u
.param g3={g2 + 4*s2}  s3=8u
.param g4={g3 + 4*s3}  s4=9u
.param tread={g4 + 4*s4 - 0.1u}
.param tsensor={g4 + 4*s4}
.param tend={tsensor + 1.5u}
.csparam g1={g1} g2={g2} g3={g3} g4={g4} s1={s1} s2={s2} s3={s3} s4={s4}
.csparam tread={tread} tsensor={tsensor} tend={tend}

* ------------------------------------------------------------------ channel
vdd       vdd     0       pwl(0 0 10u {vdd})
xfix      vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi
+ hit1 hit2 hit3 hit4 fixture cdet={cdet} ileak={ileak}
xch       vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi test_lo inject
+ hit1 hit2 hit3 hit4 channel

* ------------------------------------------------------------------ test level and strobe
* test_lo moves 2 us before each group, while inject is low.
vtstlo    tstlo_s 0       pwl(0 1.2 {g1 - 2u} 1.2 {g1 - 1.9u} 1.14533
+ {g2 - 2u} 1.14533 {g2 - 1.9u} 1.08690
+ {g3 - 2u} 1.08690 {g3 - 1.9u} 1.01150
+ {g4 - 2u} 1.01150 {g4 - 1.9u} 0.91725)
rtstlo    tstlo_s test_lo 100
vinject   inject_s 0      pwl(0 0
+ {g1}        0 {g1 + 2n}        {vdd} {g1 + 1u}        {vdd} {g1 + 1u + 2n}        0
+ {g1 + s1}   0 {g1 + s1 + 2n}   {vdd} {g1 + s1 + 1u}   {vdd} {g1 + s1 + 1u + 2n}   0
+ {g1 + 2*s1} 0 {g1 + 2*s1 + 2n} {vdd} {g1 + 2*s1 + 1u} {vdd} {g1 + 2*s1 + 1u + 2n} 0
+ {g1 + 3*s1} 0 {g1 + 3*s1 + 2n} {vdd} {g1 + 3*s1 + 1u} {vdd} {g1 + 3*s1 + 1u + 2n} 0
+ {g2}        0 {g2 + 2n}        {vdd} {g2 + 1u}        {vdd} {g2 + 1u + 2n}        0
+ {g2 + s2}   0 {g2 + s2 + 2n}   {vdd} {g2 + s2 + 1u}   {vdd} {g2 + s2 + 1u + 2n}   0
+ {g2 + 2*s2} 0 {g2 + 2*s2 + 2n} {vdd} {g2 + 2*s2 + 1u} {vdd} {g2 + 2*s2 + 1u + 2n} 0
+ {g2 + 3*s2} 0 {g2 + 3*s2 + 2n} {vdd} {g2 + 3*s2 + 1u} {vdd} {g2 + 3*s2 + 1u + 2n} 0
+ {g3}        0 {g3 + 2n}        {vdd} {g3 + 1u}        {vdd} {g3 + 1u + 2n}        0
+ {g3 + s3}   0 {g3 + s3 + 2n}   {vdd} {g3 + s3 + 1u}   {vdd} {g3 + s3 + 1u + 2n}   0
+ {g3 + 2*s3} 0 {g3 + 2*s3 + 2n} {vdd} {g3 + 2*s3 + 1u} {vdd} {g3 + 2*s3 + 1u + 2n} 0
+ {g3 + 3*s3} 0 {g3 + 3*s3 + 2n} {vdd} {g3 + 3*s3 + 1u} {vdd} {g3 + 3*s3 + 1u + 2n} 0
+ {g4}        0 {g4 + 2n}        {vdd} {g4 + 1u}        {vdd} {g4 + 1u + 2n}        0
+ {g4 + s4}   0 {g4 + s4 + 2n}   {vdd} {g4 + s4 + 1u}   {vdd} {g4 + s4 + 1u + 2n}   0
+ {g4 + 2*s4} 0 {g4 + 2*s4 + 2n} {vdd} {g4 + 2*s4 + 1u} {vdd} {g4 + 2*s4 + 1u + 2n} 0
+ {g4 + 3*s4} 0 {g4 + 3*s4 + 2n} {vdd} {g4 + 3*s4 + 1u} {vdd} {g4 + 3*s4 + 1u + 2n} 0)
rinject   inject_s inject 100

* ------------------------------------------------------------------ sensor hit
isensor   in      0       pwl(0 0 {tsensor} 0 {tsensor + 2.5n} 4u {tsensor + 5n} 0)

* ------------------------------------------------------------------ logic
vclk      clk_s   0       pulse(0 {vdd} 0 0.5n 0.5n 4.5n 10n)
rclk      clk_s   clk     100
vreset    rst_s   0       pwl(0 0 40u 0 40.01u {vdd})
rreset    rst_s   rst_n   100
xbinning  vdd 0 clk rst_n hit1 hit2 hit3 hit4 cnt1 cnt2 cnt3 cnt4 binning

.control
set num_threads=1
save v(xch.sh) v(xch.th1) v(xch.th2) v(xch.th3) v(xch.th4) v(hit1) v(hit2) v(hit3) v(hit4)
+ v(cnt1) v(cnt2) v(cnt3) v(cnt4)
tran 2n $&tend

* ------------------------------------------------------------------ sensor gain
let from = tsensor - 0.5u
let to = tsensor + 0.5u
meas tran sensor_base avg v(xch.sh) from=$&from to=$&tsensor
meas tran sensor_low  min v(xch.sh) from=$&tsensor to=$&to
let sensor_gain = (sensor_base - sensor_low) / 10
let sensor_gain_mv_fc = 1000 * sensor_gain
let from = tsensor - 1u
meas tran tap1 avg v(xch.th1) from=$&from to=$&tsensor
meas tran tap2 avg v(xch.th2) from=$&from to=$&tsensor
meas tran tap3 avg v(xch.th3) from=$&from to=$&tsensor
meas tran tap4 avg v(xch.th4) from=$&from to=$&tsensor

* ------------------------------------------------------------------ peaks
* Each peak is taken from the settled baseline before the sensor hit, so
* its distance is the gap between the shaper's lowest point and a tap, as
* the comparator sees it. A failed measure keeps its old value, so each
* starts from a sentinel that stops the run.
compose group_start values $&g1 $&g2 $&g3 $&g4
compose spacing values $&s1 $&s2 $&s3 $&s4
let peak = vector(16)
let index = 0
while index lt 16
  let group = floor(index / 4)
  let at = group_start[group] + (index - 4 * group) * spacing[group]
  let to = at + 0.5u
  let low_here = 1e9
  meas tran low_here min v(xch.sh) from=$&at to=$&to
  if low_here > 1e8
    echo "error: the peak measure of injection $&index failed"
    quit 1
  end
  let peak[index] = sensor_base - low_here
  let index = index + 1
end

* ------------------------------------------------------------------ distance to the thresholds
let depth = vector(4)
let depth[0] = sensor_base - tap1
let depth[1] = sensor_base - tap2
let depth[2] = sensor_base - tap3
let depth[3] = sensor_base - tap4
source $ROOT/benches/measure/threshold_distance.ctl

* ------------------------------------------------------------------ counts
* Four injections belong in each bin, and none may be counted before the
* first. The sensor hit comes after the counts are read.
let early_at = g1 - 0.1u
meas tran early1 find v(cnt1) at=$&early_at
meas tran early2 find v(cnt2) at=$&early_at
meas tran early3 find v(cnt3) at=$&early_at
meas tran early4 find v(cnt4) at=$&early_at
meas tran final1 find v(cnt1) at=$&tread
meas tran final2 find v(cnt2) at=$&tread
meas tran final3 find v(cnt3) at=$&tread
meas tran final4 find v(cnt4) at=$&tread
let final_level = vector(4)
let final_level[0] = final1
let final_level[1] = final2
let final_level[2] = final3
let final_level[3] = final4
let early_level = vector(4)
let early_level[0] = early1
let early_level[1] = early2
let early_level[2] = early3
let early_level[3] = early4
compose expected values 4 4 4 4
source $ROOT/benches/measure/misbinned.ctl

* ------------------------------------------------------------------ figures
let count1 = count[0]
let count2 = count[1]
let count3 = count[2]
let count4 = count[3]
let distance1_fc = distance[0]
let distance2_fc = distance[1]
let distance3_fc = distance[2]
let distance4_fc = distance[3]
let distance5_fc = distance[4]
let distance6_fc = distance[5]
let distance7_fc = distance[6]
let distance8_fc = distance[7]
let distance9_fc = distance[8]
let distance10_fc = distance[9]
let distance11_fc = distance[10]
let distance12_fc = distance[11]
let distance13_fc = distance[12]
let distance14_fc = distance[13]
let distance15_fc = distance[14]
let distance16_fc = distance[15]
print sensor_gain_mv_fc
print distance1_fc distance2_fc distance3_fc distance4_fc distance5_fc distance6_fc distance7_fc distance8_fc
print distance9_fc distance10_fc distance11_fc distance12_fc distance13_fc distance14_fc distance15_fc distance16_fc min_distance_fc
print count1 count2 count3 count4 early misbinned
.endc
.end

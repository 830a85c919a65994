* ----------------------------------------------------------------------------
* inject.sp  one injection of each test charge
* ----------------------------------------------------------------------------
* A 10 fC sensor hit gives the sensor gain. Then the injector fires once with
* no level step, for its switch charge alone, and once at each of 3.2, 6.5,
* 10.5 and 16.0 fC. Each test peak's distance to its nearest tap is referred
* to the input through the sensor gain. The comparators fire past their
* taps, so the test_distance bench judges the charges.

.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/test_charges.spice
.param cdet=0.5p ileak=1n

* ------------------------------------------------------------------ timing
* Each injection has 1 us more than the testmode bench gives its group, and
* the run stops if the CSA has not returned to its rest within it, so the
* testmode spacing can be read off the csa_return figures.
.param tsensor=2u  t0=10u
.param t1={t0 + 3u}   t2={t1 + 7u}   t3={t2 + 8u}   t4={t3 + 9u}
.param tend={t4 + 10u}
.csparam tsensor={tsensor} t0={t0} t1={t1} t2={t2} t3={t3} t4={t4} tend={tend}

* ------------------------------------------------------------------ channel
vdd       vdd     0       dc {vdd}
xfix      vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi
+ hit1 hit2 hit3 hit4 fixture cdet={cdet} ileak={ileak}
xch       vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi test_lo inject
+ hit1 hit2 hit3 hit4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 channel
xtrim     vdd 0
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim_drive

* ------------------------------------------------------------------ sensor hit
isensor   in      0       pwl(0 0 {tsensor} 0 {tsensor + 2.5n} 4u {tsensor + 5n} 0)

* ------------------------------------------------------------------ test level and strobe
xlevel    test_lo 0       test_level move1={t1 - 2u} move2={t2 - 2u} move3={t3 - 2u}
+ move4={t4 - 2u}
vinject   inject_s 0      pwl(0 0
+ {t0} 0 {t0 + 2n} {vdd} {t0 + 1u} {vdd} {t0 + 1u + 2n} 0
+ {t1} 0 {t1 + 2n} {vdd} {t1 + 1u} {vdd} {t1 + 1u + 2n} 0
+ {t2} 0 {t2 + 2n} {vdd} {t2 + 1u} {vdd} {t2 + 1u + 2n} 0
+ {t3} 0 {t3 + 2n} {vdd} {t3 + 1u} {vdd} {t3 + 1u + 2n} 0
+ {t4} 0 {t4 + 2n} {vdd} {t4 + 1u} {vdd} {t4 + 1u + 2n} 0)
rinject   inject_s inject 100

.control
set num_threads=1
save v(xch.sh) v(xch.csa) v(xch.th1) v(xch.th2) v(xch.th3) v(xch.th4)
tran 1n $&tend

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

* ------------------------------------------------------------------ injections
* Index 0 is the injection with no level step. A failed measure keeps its
* old value, so each starts from a sentinel that stops the run.
compose start values $&t0 $&t1 $&t2 $&t3 $&t4
compose next values $&t1 $&t2 $&t3 $&t4 $&tend
let base = vector(5)
let low = vector(5)
let last_away = vector(5)
let csa_last_away = vector(5)
let sh = v(xch.sh)
let csa = v(xch.csa)
let index = 0
while index lt 5
  let at = start[index]
  let from = at - 0.5u
  let to = at + 0.5u
  let release = at + 1u
  let window_end = next[index]
  let base_here = 1e9
  let low_here = 1e9
  meas tran base_here avg v(xch.sh) from=$&from to=$&at
  meas tran low_here  min v(xch.sh) from=$&at to=$&to
  let csa_rest = 1e9
  meas tran csa_rest avg v(xch.csa) from=$&from to=$&at
  if (base_here > 1e8) | (low_here > 1e8) | (csa_rest > 1e8)
    echo "error: the peak measures of injection $&index failed"
    quit 1
  end
  let base[index] = base_here
  let low[index] = low_here

  * last time the shaper is over 0.5 mV from its baseline, and the CSA
  * over 2 mV from its rest, after the release edge
  let away = (abs(sh - base_here) gt 0.5m) * (time gt release) * (time lt window_end)
  let last_away[index] = vecmax(away * time) - release
  let away = (abs(csa - csa_rest) gt 2m) * (time gt release) * (time lt window_end)
  let csa_last_away[index] = vecmax(away * time) - release
  if vecmax(away * time) gt window_end - 0.1u
    echo "error: the CSA has not returned to its rest before injection $&index ends"
    quit 1
  end
  let index = index + 1
end

* ------------------------------------------------------------------ switch charge and test gain
compose charge values $&charge1_fc $&charge2_fc $&charge3_fc $&charge4_fc
let switch_fc = (base[0] - low[0]) / sensor_gain
let peak = vector(4)
let peak[0] = base[1] - low[1]
let peak[1] = base[2] - low[2]
let peak[2] = base[3] - low[3]
let peak[3] = base[4] - low[4]
let test_gain_mv_fc = 1000 * mean(peak / charge)
let test_to_sensor = mean(peak / charge) / sensor_gain

* ------------------------------------------------------------------ distance to the taps
let depth = vector(4)
let depth[0] = sensor_base - tap1
let depth[1] = sensor_base - tap2
let depth[2] = sensor_base - tap3
let depth[3] = sensor_base - tap4
source $ROOT/benches/measure/threshold_distance.ctl

* ------------------------------------------------------------------ figures
let distance1_fc = distance[0]
let distance2_fc = distance[1]
let distance3_fc = distance[2]
let distance4_fc = distance[3]
let return1_us = 1e6 * last_away[1]
let return2_us = 1e6 * last_away[2]
let return3_us = 1e6 * last_away[3]
let return4_us = 1e6 * last_away[4]
let csa_return1_us = 1e6 * csa_last_away[1]
let csa_return2_us = 1e6 * csa_last_away[2]
let csa_return3_us = 1e6 * csa_last_away[3]
let csa_return4_us = 1e6 * csa_last_away[4]
print sensor_gain_mv_fc test_gain_mv_fc test_to_sensor switch_fc
print distance1_fc distance2_fc distance3_fc distance4_fc min_distance_fc
print return1_us return2_us return3_us return4_us
print csa_return1_us csa_return2_us csa_return3_us csa_return4_us
.endc
.end

* ----------------------------------------------------------------------------
* test_distance.sp  test charges against the firing thresholds
* ----------------------------------------------------------------------------
* Each test charge is taken as the sensor charge of the same shaper peak, and
* each threshold as the sensor charge at which its comparator fires on a
* 2 ns detector pulse. Every run starts from the operating point with one
* event, a sensor hit or a strobe, at tevent.

.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/test_charges.spice
.param cdet=0.5p ileak=1n
.param q=0 fire=0 level=1.2 tevent=0.2u
.csparam tevent={tevent} supply={vdd} test_high={test_high}
.csparam test_lo1={test_lo1} test_lo2={test_lo2} test_lo3={test_lo3} test_lo4={test_lo4}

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

* ------------------------------------------------------------------ test level and strobe
* The strobe comes from the sequencer's output cell with 50 fF of wire, and
* stays high to the end of the run, so only the charge of the rising edge
* is seen.
vtstlo    tstlo_s 0       dc {level}
rtstlo    tstlo_s test_lo 100
vstrobe   strobe_s 0      pwl(0 0 {tevent} 0 {tevent + 2n} {fire * vdd})
rstrobe   strobe_s strobe 100
xdriver   strobe 0 0 vdd vdd inject sky130_fd_sc_hd__buf_2
cwinject  inject  0       50f

* ------------------------------------------------------------------ sensor hit
isensor   in      0       pwl(0 0 {tevent} 0 {tevent + 1n} {q / 1n} {tevent + 2n} 0)

.control
set num_threads=1
save v(xch.sh) v(xch.th1) v(xch.th2) v(xch.th3) v(xch.th4)
+ v(hit1) v(hit2) v(hit3) v(hit4)
compose charge values $&charge1_fc $&charge2_fc $&charge3_fc $&charge4_fc
compose test_level values $&test_lo1 $&test_lo2 $&test_lo3 $&test_lo4

* ------------------------------------------------------------------ results
* Made before the first run, in the constant plot, so that every later run
* sees and fills them.
let gain = vector(4)
let test_fc = vector(4)
let tap_fc = vector(4)
let firing_fc = vector(4)
let pair = vector(2)
let from = tevent - 0.15u
let to = tevent + 0.3u
let half = 0.5 * supply
let index = 0
let fire_now = 0
let number = 0
let charge_now = 0
let level_now = 0
let base = 0
let low = 0
let tap_now = 0
let fired_at = 0
let below = 0
let above = 0
let first_below = 0
let first_above = 0
let middle = 0
let step = 0

* ------------------------------------------------------------------ test charges
* Each test charge runs first, then a sensor hit of its nominal charge,
* whose peak gives the gain there and so refers the test peak to the input.
* Every measure starts from a sentinel, because a failed one keeps its old
* value.
let index = 0
while index lt 4
  let fire_now = 1
  while fire_now ge 0
    if fire_now eq 1
      let charge_now = 0
      let level_now = test_level[index]
    else
      let charge_now = charge[index] * 1f
      let level_now = test_high
    end
    alterparam q = $&charge_now
    alterparam fire = $&fire_now
    alterparam level = $&level_now
    reset
    tran 0.5n 0.5u
    let base = 1e9
    let low = 1e9
    meas tran base avg v(xch.sh) from=$&from to=$&tevent
    meas tran low min v(xch.sh) from=$&tevent to=$&to
    if (base > 1e8) | (low > 1e8)
      echo "error: the peak measures of charge $&index failed"
      quit 1
    end
    let pair[fire_now] = base - low
    let fire_now = fire_now - 1
  end
  let gain[index] = pair[0] / charge[index]
  let test_fc[index] = pair[1] / gain[index]
  let index = index + 1
end

* ------------------------------------------------------------------ taps
* From the last sensor run, before its hit
let number = 1
while number le 4
  let tap_now = 1e9
  meas tran tap_now avg v(xch.th$&number) from=$&from to=$&tevent
  if tap_now > 1e8
    echo "error: the tap measure of comparator $&number failed"
    quit 1
  end
  let tap_fc[number - 1] = (base - tap_now) / mean(gain)
  let number = number + 1
end

* ------------------------------------------------------------------ firing thresholds
* Bisection on the sensor charge, from 0.1 fC under each tap to 1.5 fC
* above it, in seven halvings to 0.0125 fC. A threshold that ends at either
* end of its bracket stops the run. The strobe stays off and test_lo on
* test_hi from the last sensor run.
let number = 1
while number le 4
  let below = tap_fc[number - 1] - 0.1
  let above = tap_fc[number - 1] + 1.5
  let first_below = below
  let first_above = above
  let step = 0
  while step lt 7
    let middle = 0.5 * (below + above)
    let charge_now = middle * 1f
    alterparam q = $&charge_now
    reset
    tran 0.5n 0.5u
    let fired_at = 1e9
    meas tran fired_at when v(hit$&number)=$&half rise=1 from=$&tevent
    if fired_at < 1e8
      let above = middle
    else
      let below = middle
    end
    let step = step + 1
  end
  if (below eq first_below) | (above eq first_above)
    echo "error: threshold $&number lies outside its bisection bracket"
    quit 1
  end
  let firing_fc[number - 1] = 0.5 * (below + above)
  let number = number + 1
end

* ------------------------------------------------------------------ distances
* Both sides are already sensor charge, so the gain is one.
let peak = test_fc
let depth = firing_fc
let sensor_gain = 1
source $ROOT/benches/measure/threshold_distance.ctl

* ------------------------------------------------------------------ figures
let gain_mv_fc = 1000 * mean(gain)
let test1_fc = test_fc[0]
let test2_fc = test_fc[1]
let test3_fc = test_fc[2]
let test4_fc = test_fc[3]
let firing1_fc = firing_fc[0]
let firing2_fc = firing_fc[1]
let firing3_fc = firing_fc[2]
let firing4_fc = firing_fc[3]
let tap1_fc = tap_fc[0]
let tap2_fc = tap_fc[1]
let tap3_fc = tap_fc[2]
let tap4_fc = tap_fc[3]
let distance1_fc = distance[0]
let distance2_fc = distance[1]
let distance3_fc = distance[2]
let distance4_fc = distance[3]
print gain_mv_fc
print test1_fc test2_fc test3_fc test4_fc
print tap1_fc tap2_fc tap3_fc tap4_fc
print firing1_fc firing2_fc firing3_fc firing4_fc
print distance1_fc distance2_fc distance3_fc distance4_fc min_distance_fc
.endc
.end

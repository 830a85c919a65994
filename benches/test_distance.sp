* ----------------------------------------------------------------------------
* test_distance.sp  test charges against the firing thresholds
* ----------------------------------------------------------------------------
* Each test charge is taken as the sensor charge of the same shaper peak, and
* each threshold as the sensor charge at which its comparator fires on a
* 2 ns detector pulse. Every run starts from the operating point with one
* event at thit or tinj.

.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/test_charges.spice
.param cdet=0.5p ileak=1n
.param q=1f thit=0.2u level=1.2 fire=0 tinj=0.2u
.csparam thit={thit} tinj={tinj} test_high={test_high}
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
vstrobe   strobe_s 0      pwl(0 0 {tinj} 0 {tinj + 2n} {fire * vdd})
rstrobe   strobe_s strobe 100
xdriver   strobe 0 0 vdd vdd inject sky130_fd_sc_hd__buf_2
cwinject  inject  0       50f

* ------------------------------------------------------------------ sensor hit
isensor   in      0       pwl(0 0 {thit} 0 {thit + 1n} {q / 1n} {thit + 2n} 0)

.control
set num_threads=1
save v(xch.sh) v(hit1) v(hit2) v(hit3) v(hit4) v(vdd)
compose charge values $&charge1_fc $&charge2_fc $&charge3_fc $&charge4_fc
compose test_level values $&test_lo1 $&test_lo2 $&test_lo3 $&test_lo4

* ------------------------------------------------------------------ results
* Made before the first run, in the constant plot, so that every later run
* sees and fills them.
let sensor_peak = vector(4)
let gain = vector(4)
let test_fc = vector(4)
let tap_depth = vector(4)
let tap_fc = vector(4)
let firing_fc = vector(4)
let distance = vector(4)
let span = 0.3u
let settle = 0.15u
let index = 0
let comparator = 0
let step = 0
let charge_now = 0
let level_now = 0
let local_gain = 0
let tap_at = 0
let half = 0
let below = 0
let above = 0
let middle = 0
let first_below = 0
let first_above = 0
let fired_at = 0
let tap_now = 0
let base = 0
let low = 0
let from = 0
let to = 0

* ------------------------------------------------------------------ sensor gain at each test charge
* The shaper peak of a sensor hit of each nominal test charge gives the
* gain there, which refers the test peak of the same charge to the input.
* Every measure starts from a sentinel, because a failed one keeps its old
* value.
alterparam fire = 0
alterparam tinj = 1
alterparam thit = 0.2u
let index = 0
while index lt 4
  let charge_now = charge[index] * 1f
  alterparam q = $&charge_now
  reset
  tran 0.5n 0.5u
  let from = thit - settle
  let to = thit + span
  let base = 1e9
  let low = 1e9
  meas tran base avg v(xch.sh) from=$&from to=$&thit
  meas tran low min v(xch.sh) from=$&thit to=$&to
  if (base > 1e8) | (low > 1e8)
    echo "error: the sensor peak measures of charge $&index failed"
    quit 1
  end
  let sensor_peak[index] = base - low
  let gain[index] = sensor_peak[index] / charge[index]
  let index = index + 1
end

* ------------------------------------------------------------------ test charges
alterparam q = 0
alterparam thit = 1
alterparam fire = 1
alterparam tinj = 0.2u
let index = 0
while index lt 4
  let level_now = test_level[index]
  alterparam level = $&level_now
  reset
  tran 0.5n 0.5u
  let from = tinj - settle
  let to = tinj + span
  let base = 1e9
  let low = 1e9
  meas tran base avg v(xch.sh) from=$&from to=$&tinj
  meas tran low min v(xch.sh) from=$&tinj to=$&to
  if (base > 1e8) | (low > 1e8)
    echo "error: the test peak measures of charge $&index failed"
    quit 1
  end
  let test_fc[index] = (base - low) / gain[index]
  let index = index + 1
end

* ------------------------------------------------------------------ firing thresholds
* Bisection on the sensor charge, from 0.1 fC under each tap's depth over
* the gain to 1.5 fC above it, in seven halvings to 0.0125 fC. A threshold
* that ends at either end of its bracket stops the run.
alterparam fire = 0
alterparam tinj = 1
alterparam level = $&test_high
alterparam thit = 0.2u
alterparam q = 0
reset
tran 0.5n 0.2u
let tap_at = 1e9
meas tran tap_at avg v(xch.sh) from=0.05u to=0.2u
if tap_at > 1e8
  echo "error: the baseline measure failed"
  quit 1
end
let half = 0.5 * v(vdd)[0]
let comparator = 0
while comparator lt 4
  let tap_now = 1e9
  if comparator eq 0
    meas tran tap_now avg v(xch.th1) from=0.05u to=0.2u
  end
  if comparator eq 1
    meas tran tap_now avg v(xch.th2) from=0.05u to=0.2u
  end
  if comparator eq 2
    meas tran tap_now avg v(xch.th3) from=0.05u to=0.2u
  end
  if comparator eq 3
    meas tran tap_now avg v(xch.th4) from=0.05u to=0.2u
  end
  if tap_now > 1e8
    echo "error: the tap measure of comparator $&comparator failed"
    quit 1
  end
  let tap_depth[comparator] = tap_at - tap_now
  let comparator = comparator + 1
end
let comparator = 0
while comparator lt 4
  let local_gain = mean(gain)
  let tap_fc[comparator] = tap_depth[comparator] / local_gain
  let below = tap_fc[comparator] - 0.1
  let above = tap_fc[comparator] + 1.5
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
    if comparator eq 0
      meas tran fired_at when v(hit1)=$&half rise=1 from=$&thit
    end
    if comparator eq 1
      meas tran fired_at when v(hit2)=$&half rise=1 from=$&thit
    end
    if comparator eq 2
      meas tran fired_at when v(hit3)=$&half rise=1 from=$&thit
    end
    if comparator eq 3
      meas tran fired_at when v(hit4)=$&half rise=1 from=$&thit
    end
    if fired_at < 1e8
      let above = middle
    else
      let below = middle
    end
    let step = step + 1
  end
  if (below eq first_below) | (above eq first_above)
    echo "error: threshold $&comparator lies outside its bisection bracket"
    quit 1
  end
  let firing_fc[comparator] = 0.5 * (below + above)
  let comparator = comparator + 1
end

* ------------------------------------------------------------------ distances
let index = 0
while index lt 4
  let distance[index] = vecmin(abs(firing_fc - test_fc[index]))
  let index = index + 1
end
let min_distance_fc = vecmin(distance)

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

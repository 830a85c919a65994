* ----------------------------------------------------------------------------
* threshold_distance_sensor_gain.sp  peaks larger than the sensor gain gives
* ----------------------------------------------------------------------------
* expect: pass

vdummy    a       0       dc 0

.control
set num_threads=1
op
let sensor_gain = 0.024
compose peak values 0.12 0.144 0.16 0.3
compose depth values 0.04 0.08 0.16 0.24
source $ROOT/benches/measure/threshold_distance.ctl

let got = min_distance_fc
let want = 0
let tolerance = 1e-6
set check_name = min_distance_fc
source $ROOT/tests/measure/check.ctl
let got = distance[0]
let want = 1.666666667
let tolerance = 1e-6
set check_name = distance1
source $ROOT/tests/measure/check.ctl
let got = distance[1]
let want = 0.666666667
let tolerance = 1e-6
set check_name = distance2
source $ROOT/tests/measure/check.ctl
let got = distance[2]
let want = 0
let tolerance = 1e-6
set check_name = distance3
source $ROOT/tests/measure/check.ctl
let got = distance[3]
let want = 2.5
let tolerance = 1e-6
set check_name = distance4
source $ROOT/tests/measure/check.ctl
echo "measure case done"
.endc
.end

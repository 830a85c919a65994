* ----------------------------------------------------------------------------
* threshold_distance_outside.sp  peaks below the first and above the last threshold
* ----------------------------------------------------------------------------
* expect: pass

vdummy    a       0       dc 0

.control
set num_threads=1
op
let sensor_gain = 0.02
compose peak values 0.02 0.4
compose depth values 0.04 0.08 0.16 0.24
source $ROOT/benches/measure/threshold_distance.ctl

let got = min_distance_fc
let want = 1
let tolerance = 1e-6
set check_name = min_distance_fc
source $ROOT/tests/measure/check.ctl
let got = distance[0]
let want = 1
let tolerance = 1e-6
set check_name = distance1
source $ROOT/tests/measure/check.ctl
let got = distance[1]
let want = 8
let tolerance = 1e-6
set check_name = distance2
source $ROOT/tests/measure/check.ctl
echo "measure case done"
.endc
.end

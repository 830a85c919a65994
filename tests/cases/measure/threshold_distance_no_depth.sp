* ----------------------------------------------------------------------------
* threshold_distance_no_depth.sp  missing threshold depths
* ----------------------------------------------------------------------------
* expect: error: threshold_distance needs the threshold depths

vdummy    a       0       dc 0

.control
set num_threads=1
op
let sensor_gain = 0.02
compose peak values 0.07 0.13
source $ROOT/benches/measure/threshold_distance.ctl
echo "measure case done"
.endc
.end

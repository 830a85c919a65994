* ----------------------------------------------------------------------------
* threshold_distance_zero_gain.sp  a sensor gain of zero
* ----------------------------------------------------------------------------
* expect: error: threshold_distance needs a positive sensor gain

vdummy    a       0       dc 0

.control
set num_threads=1
op
let sensor_gain = 0
compose peak values 0.07 0.13 0.21 0.28
compose depth values 0.04 0.08 0.16 0.24
source $ROOT/benches/measure/threshold_distance.ctl
echo "measure case done"
.endc
.end

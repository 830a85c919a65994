* ----------------------------------------------------------------------------
* threshold_distance_no_gain.sp  no sensor gain
* ----------------------------------------------------------------------------
* expect: error: threshold_distance needs one sensor gain

vdummy    a       0       dc 0

.control
set num_threads=1
op
compose peak values 0.07 0.13 0.21 0.28
compose depth values 0.04 0.08 0.16 0.24
source $ROOT/benches/measure/threshold_distance.ctl
echo "measure case done"
.endc
.end

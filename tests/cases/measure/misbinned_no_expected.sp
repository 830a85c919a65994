* ----------------------------------------------------------------------------
* misbinned_no_expected.sp  missing expected counts
* ----------------------------------------------------------------------------
* expect: error: misbinned needs one expected count

vdummy    a       0       dc 0

.control
set num_threads=1
op
compose final_level values 2m 2m 2m 2m
compose early_level values 0 0 0 0
source $ROOT/benches/measure/misbinned.ctl
echo "measure case done"
.endc
.end

* ----------------------------------------------------------------------------
* misbinned_short_early.sp  three early levels for four bins
* ----------------------------------------------------------------------------
* expect: error: misbinned needs one early count voltage

vdummy    a       0       dc 0

.control
set num_threads=1
op
compose final_level values 2m 2m 2m 2m
compose early_level values 0 0 0
compose expected values 2 2 2 2
source $ROOT/benches/measure/misbinned.ctl
echo "measure case done"
.endc
.end

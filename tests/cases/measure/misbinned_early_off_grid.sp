* ----------------------------------------------------------------------------
* misbinned_early_off_grid.sp  an early level between two counts
* ----------------------------------------------------------------------------
* expect: error: an early count voltage is not a whole number

vdummy    a       0       dc 0

.control
set num_threads=1
op
compose final_level values 2m 2m 2m 2m
compose early_level values 0 0.5m 0 0
compose expected values 2 2 2 2
source $ROOT/benches/measure/misbinned.ctl
echo "measure case done"
.endc
.end

* ----------------------------------------------------------------------------
* misbinned_off_grid.sp  a level between two counts
* ----------------------------------------------------------------------------
* expect: error: a final count voltage is not a whole number

vdummy    a       0       dc 0

.control
set num_threads=1
op
compose final_level values 2m 2.5m 2m 2m
compose early_level values 0 0 0 0
compose expected values 2 2 2 2
source $ROOT/benches/measure/misbinned.ctl
echo "measure case done"
.endc
.end

* ----------------------------------------------------------------------------
* misbinned_no_final.sp  missing final levels
* ----------------------------------------------------------------------------
* expect: error: misbinned needs the final count voltages

vdummy    a       0       dc 0

.control
set num_threads=1
op
compose early_level values 0 0 0 0
compose expected values 2 2 2 2
source $ROOT/benches/measure/misbinned.ctl
echo "measure case done"
.endc
.end

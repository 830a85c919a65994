* ----------------------------------------------------------------------------
* loop_no_ti.sp  missing current return ratio
* ----------------------------------------------------------------------------
* expect: error: loop_margin needs the current return ratio

vdummy    a       0       dc 0 ac 1
rdummy    a       0       1

.control
set num_threads=1
ac dec 50 1k 10g
let f = real(frequency)
let loop_true = 1000 / ((1 + j(f/10k)) * (1 + j(f/20meg)))
let tv = loop_true
source $ROOT/benches/measure/loop_margin.ctl
echo "measure case done"
.endc
.end

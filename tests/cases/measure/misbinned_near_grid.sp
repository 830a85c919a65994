* ----------------------------------------------------------------------------
* misbinned_near_grid.sp  levels 0.2 mV off whole counts
* ----------------------------------------------------------------------------
* expect: pass

vdummy    a       0       dc 0

.control
set num_threads=1
op
compose final_level values 4.2m 3.8m 4m 4m
compose early_level values 0.2m 0 0 0
compose expected values 4 4 4 4
source $ROOT/benches/measure/misbinned.ctl

let got = misbinned
let want = 0.0
let tolerance = 1e-9
set check_name = misbinned
source $ROOT/tests/measure/check.ctl
let got = early
let want = 0
let tolerance = 1e-9
set check_name = early
source $ROOT/tests/measure/check.ctl
let got = count[0]
let want = 4
let tolerance = 1e-9
set check_name = count1
source $ROOT/tests/measure/check.ctl
let got = count[1]
let want = 4
let tolerance = 1e-9
set check_name = count2
source $ROOT/tests/measure/check.ctl
let got = count[2]
let want = 4
let tolerance = 1e-9
set check_name = count3
source $ROOT/tests/measure/check.ctl
let got = count[3]
let want = 4
let tolerance = 1e-9
set check_name = count4
source $ROOT/tests/measure/check.ctl
echo "measure case done"
.endc
.end

* ----------------------------------------------------------------------------
* misbinned_early.sp  one count before the first hit
* ----------------------------------------------------------------------------
* expect: pass

vdummy    a       0       dc 0

.control
set num_threads=1
op
compose final_level values 2m 2m 3m 2m
compose early_level values 0 0 1m 0
compose expected values 2 2 2 2
source $ROOT/benches/measure/misbinned.ctl

let got = misbinned
let want = 2.0
let tolerance = 1e-9
set check_name = misbinned
source $ROOT/tests/measure/check.ctl
let got = early
let want = 1
let tolerance = 1e-9
set check_name = early
source $ROOT/tests/measure/check.ctl
let got = count[0]
let want = 2
let tolerance = 1e-9
set check_name = count1
source $ROOT/tests/measure/check.ctl
let got = count[1]
let want = 2
let tolerance = 1e-9
set check_name = count2
source $ROOT/tests/measure/check.ctl
let got = count[2]
let want = 3
let tolerance = 1e-9
set check_name = count3
source $ROOT/tests/measure/check.ctl
let got = count[3]
let want = 2
let tolerance = 1e-9
set check_name = count4
source $ROOT/tests/measure/check.ctl
echo "measure case done"
.endc
.end

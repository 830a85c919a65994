* ----------------------------------------------------------------------------
* inl_worst_positive.sp  largest residual above the line
* ----------------------------------------------------------------------------
* expect: pass
* Peaks of 20 mV/fC plus 5 mV. The answers are a least-squares fit
* worked outside ngspice.

vdummy    a       0       dc 0

.control
set num_threads=1
op
compose charge values 1 2 4 6 8 10 12 14 16
compose peak values 25 45 84.0 125 165 205 247.5 285 325
source $ROOT/benches/measure/inl.ctl

let got = inl_pct
let want = 0.644344786
let tolerance = 1e-6
set check_name = inl_pct
source $ROOT/tests/measure/check.ctl
let got = slope
let want = 20.0615119
let tolerance = 1e-6
set check_name = slope
source $ROOT/tests/measure/check.ctl
echo "measure case done"
.endc
.end

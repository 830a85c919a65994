* ----------------------------------------------------------------------------
* inl_straight.sp  straight line gives no nonlinearity
* ----------------------------------------------------------------------------
* expect: pass
* Peaks of 20 mV/fC plus 5 mV. The answers are a least-squares fit
* worked outside ngspice.

vdummy    a       0       dc 0

.control
set num_threads=1
op
compose charge values 1 2 4 6 8 10 12 14 16
compose peak values 25 45 85 125 165 205 245 285 325
source $ROOT/benches/measure/inl.ctl

let got = inl_pct
let want = 4.37257068e-15
let tolerance = 1e-6
set check_name = inl_pct
source $ROOT/tests/measure/check.ctl
let got = slope
let want = 20
let tolerance = 1e-6
set check_name = slope
source $ROOT/tests/measure/check.ctl
echo "measure case done"
.endc
.end

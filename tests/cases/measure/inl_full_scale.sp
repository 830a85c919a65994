* ----------------------------------------------------------------------------
* inl_full_scale.sp  full scale is the peak at the last charge
* ----------------------------------------------------------------------------
* expect: pass

vdummy    a       0       dc 0

.control
set num_threads=1
op
compose charge values 16 14 12 10 8 6 4 2 1
compose peak values 325 285 245 205 168.2 125 85 45 25
source $ROOT/benches/measure/inl.ctl

let got = inl_pct
let want = 11.3770751
let tolerance = 1e-6
set check_name = inl_pct
source $ROOT/tests/measure/check.ctl
echo "measure case done"
.endc
.end

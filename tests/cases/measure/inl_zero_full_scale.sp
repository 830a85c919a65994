* ----------------------------------------------------------------------------
* inl_zero_full_scale.sp  no peak at the largest charge
* ----------------------------------------------------------------------------
* expect: error: inl needs a positive peak

vdummy    a       0       dc 0

.control
set num_threads=1
op
compose charge values 1 2 4 6 8 10 12 14 16
compose peak values 25 45 85 125 165 205 245 285 0
source $ROOT/benches/measure/inl.ctl
echo "measure case done"
.endc
.end

* ----------------------------------------------------------------------------
* inl_one_charge.sp  every peak at the same charge
* ----------------------------------------------------------------------------
* expect: error: inl needs at least two different charges

vdummy    a       0       dc 0

.control
set num_threads=1
op
compose charge values 4 4 4
compose peak values 85 86 84
source $ROOT/benches/measure/inl.ctl
echo "measure case done"
.endc
.end

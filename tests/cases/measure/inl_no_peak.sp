* ----------------------------------------------------------------------------
* inl_no_peak.sp  missing peak vector
* ----------------------------------------------------------------------------
* expect: error: inl needs one peak a charge

vdummy    a       0       dc 0

.control
set num_threads=1
op
compose charge values 1 2 4 6 8 10 12 14 16
source $ROOT/benches/measure/inl.ctl
echo "measure case done"
.endc
.end

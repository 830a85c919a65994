* ----------------------------------------------------------------------------
* inl_short_peak.sp  eight peaks for nine charges
* ----------------------------------------------------------------------------
* expect: error: inl needs one peak a charge

vdummy    a       0       dc 0

.control
set num_threads=1
op
compose charge values 1 2 4 6 8 10 12 14 16
compose peak values 25 45 85 125 165 205 245 285
source $ROOT/benches/measure/inl.ctl
echo "measure case done"
.endc
.end

* ----------------------------------------------------------------------------
* scan.sp  chain model channels under a test-charge scan
* ----------------------------------------------------------------------------

.control
pre_osdi ${osdi}
.endc

* The output is interpolated onto the clock's sampling grid, so a long scan
* keeps one point per clock cycle instead of one per time step.
.options interp seed=${seed}

* ------------------------------------------------------------------ channels
.param vdd=${vdd}
vtsthi    tsthi_s 0       dc 1.2
rtsthi    tsthi_s test_hi 100
${channels}

* ------------------------------------------------------------------ strobes
${sources}

.control
set num_threads=1
set wr_singlescale
save ${save}
tran ${sample} ${tend} 0 ${step}
${measures}
.endc
.end

* ----------------------------------------------------------------------------
* chain.sp  Verilog-A chain model on the bench's sources
* ----------------------------------------------------------------------------

.control
pre_osdi ${osdi}
.endc

* ------------------------------------------------------------------ model
.param vdd=${vdd}
vtsthi    tsthi_s 0       dc 1.2
rtsthi    tsthi_s test_hi 100
${model}
${noise}

* ------------------------------------------------------------------ sources
${sources}

.control
set num_threads=1
save ${save}
tran ${step} ${tend} ${tstart} ${step}
${measures}
.endc
.end

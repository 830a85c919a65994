* ----------------------------------------------------------------------------
* csa_loop.sp  CSA loop gain and phase margin
* ----------------------------------------------------------------------------

.include $ROOT/benches/fixture.spice
.param cdet=0.5p
.include $ROOT/benches/csa_loop.spice
.end

* ----------------------------------------------------------------------------
* csa_drawn_loop.sp  loop gain of the extracted CSA in the channel
* ----------------------------------------------------------------------------
* Only the CSA is listed in csa.toml, so the blocks around it are included
* here as schematics.

.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/injector.spice
.include $ROOT/circuits/shaper.spice
.include $ROOT/circuits/thresholds.spice
.include $ROOT/circuits/comparator.spice
.param cdet=0.5p
.include $ROOT/benches/csa_loop.spice
.end

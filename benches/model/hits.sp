* ----------------------------------------------------------------------------
* hits.sp  shaper peaks of the transistor channel for the model
* ----------------------------------------------------------------------------
* The sources are the model bench's: four sensor hits and one test injection
* of 10 fC nominal, or the pile-up train. The chain model runs the same
* sources and is held to these waveforms.

.include ${header}
.include ${cells}
.include ${stdcells}
.include ${root}/benches/fixture.spice
.include ${root}/circuits/channel.spice

* ------------------------------------------------------------------ channel
vdd       vdd     0       dc {vdd}
xfix      vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi
+ hit1 hit2 hit3 hit4 fixture cdet=0.5p ileak=1n
xch       vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi test_lo inject
+ hit1 hit2 hit3 hit4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 channel
xtrim     vdd 0
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim_drive

* ------------------------------------------------------------------ sources
${sources}

.control
set num_threads=1
save v(xch.sh) v(xch.csa)

* A 1 ns step misses the 5 ns input triangles' charge by up to 5%, while
* 0.2 ns agrees with 0.05 ns and with reltol=1e-4 to 0.01%.
tran 0.2n ${tend} ${tstart} 0.2n
wrdata ${data}/${name}.txt v(xch.sh)
${measures}
.endc
.end

* ----------------------------------------------------------------------------
* test_charges.spice  test charges and their test_lo levels
* ----------------------------------------------------------------------------
* C_inj is one 53.05 fF MIM unit at tt. Each level sits the charge's step
* below test_hi, which the fixture holds at 1.2 V, so the steps are 60.32,
* 122.53, 197.93 and 301.60 mV.

.param test_high=1.2 cinj_nominal=53.05f
.param charge1=3.2f charge2=6.5f charge3=10.5f charge4=16.0f
.param test_lo1={test_high - charge1 / cinj_nominal}
.param test_lo2={test_high - charge2 / cinj_nominal}
.param test_lo3={test_high - charge3 / cinj_nominal}
.param test_lo4={test_high - charge4 / cinj_nominal}
.csparam charge1_fc={charge1 / 1f} charge2_fc={charge2 / 1f}
.csparam charge3_fc={charge3 / 1f} charge4_fc={charge4 / 1f}

* ------------------------------------------------------------------ test_lo steps
* test_lo leaves test_hi for the first charge at move1 and steps to the next
* charge at move2, move3 and move4, each time in 100 ns. Every move must fall
* while inject is low.
.subckt test_level test_lo vss params: move1=1 move2=2 move3=3 move4=4
vtstlo    tstlo_s vss     pwl(0 {test_high} {move1} {test_high} {move1 + 0.1u} {test_lo1}
+ {move2} {test_lo1} {move2 + 0.1u} {test_lo2}
+ {move3} {test_lo2} {move3 + 0.1u} {test_lo3}
+ {move4} {test_lo3} {move4 + 0.1u} {test_lo4})
rtstlo    tstlo_s test_lo 100
.ends test_level

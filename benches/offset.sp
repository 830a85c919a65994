* ----------------------------------------------------------------------------
* offset.sp  threshold trip points referred to the input
* ----------------------------------------------------------------------------
* The channel is rebuilt from its blocks here, so that vshift can sit between
* the shaper output and the comparator inputs.

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/quantizer.spice
.param q=5.8f
.csparam q={q}

* ------------------------------------------------------------------ comparators
* vshift lowers the comparator input below the shaper output, 2 mV/us from
* 20 us on, slow enough that the comparator delay adds under 0.1 mV.
vshift    sh_cmp  sh      pwl(0 0 20u 0 170u -0.3)
xcmp1     vdd 0 th1 sh_cmp hit1 ib_cmp trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ comparator
xcmp2     vdd 0 th2 sh_cmp hit2 ib_cmp trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ comparator
xcmp3     vdd 0 th3 sh_cmp hit3 ib_cmp trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ comparator
xcmp4     vdd 0 th4 sh_cmp hit4 ib_cmp trim4_0 trim4_1 trim4_2 trim4_3 trim4_4
+ comparator
xtrim     vdd 0
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim_drive

* ------------------------------------------------------------------ hit
* A 5 ns triangle of q, 10 us after the start, as in the other benches.
isens     in      0       pwl(0 0 10u 0 10.0025u {q/2.5n} 10.005u 0)

.control
set num_threads=1

* ------------------------------------------------------------------ trip points
* Every measure starts from a sentinel, because a failed measure keeps the
* value it had. Any sentinel left over ends the run with an error. The trips
* come from a slow ramp, because a DC sweep under the kit's compatibility
* mode solves each point afresh and drops the comparator's hysteresis state.
save hit1 hit2 hit3 hit4 sh sh_cmp vdd
tran 50n 170u 0 200n
let half = 0.5*v(vdd)[0]
let shift = v(sh_cmp) - v(sh)
let cross1 = 1e9
let cross2 = 1e9
let cross3 = 1e9
let cross4 = 1e9
meas tran cross1 find shift when v(hit1)=half rise=1 td=15u
meas tran cross2 find shift when v(hit2)=half rise=1 td=15u
meas tran cross3 find shift when v(hit3)=half rise=1 td=15u
meas tran cross4 find shift when v(hit4)=half rise=1 td=15u
if (cross1 > 1e8) | (cross2 > 1e8) | (cross3 > 1e8) | (cross4 > 1e8)
  echo "Error: a comparator did not trip on the vshift ramp"
  quit 1
end
let trip1_mv = -1000*cross1
let trip2_mv = -1000*cross2
let trip3_mv = -1000*cross3
let trip4_mv = -1000*cross4
set trip1 = "$&trip1_mv"
set trip2 = "$&trip2_mv"
set trip3 = "$&trip3_mv"
set trip4 = "$&trip4_mv"

* ------------------------------------------------------------------ gain
save sh
tran 1n 10.6u 9.5u
let base = 1e9
let low = 1e9
meas tran base avg v(sh) from=9.5u to=10u
meas tran low min v(sh) from=10u to=10.6u
if (base > 1e8) | (low > 1e8)
  echo "Error: the pulse measures failed"
  quit 1
end
let gain_mv_fc = 1000*(base - low)/(1e15*q)
if gain_mv_fc < 1
  echo "Error: no pulse seen on the shaper output"
  quit 1
end

* ------------------------------------------------------------------ figures
let th1_fc = $trip1/gain_mv_fc
let th2_fc = $trip2/gain_mv_fc
let th3_fc = $trip3/gain_mv_fc
let th4_fc = $trip4/gain_mv_fc
echo trip1_mv = $trip1
echo trip2_mv = $trip2
echo trip3_mv = $trip3
echo trip4_mv = $trip4
print gain_mv_fc
print th1_fc
print th2_fc
print th3_fc
print th4_fc
.endc
.end

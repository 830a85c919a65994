* ----------------------------------------------------------------------------
* trim.sp  trim search of one mismatch sample
* ----------------------------------------------------------------------------
* The channel and shift sources are those of the trim sweep bench. Each
* code comes from one untrimmed and one full-scale measurement, never from
* a search, and one more measurement checks it. The step at the carry from
* code 15 to 16 is measured on the way. With apply=1 the codes are not
* computed but taken for this sample's seed from build/trim/codes.raw, which
* `make trim-corners` writes from a run at tt.

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/quantizer.spice
.include $ROOT/benches/trim_windows.spice
.param q=5.8f
.csparam q={q}
.param from1=0 from2=0 from3=0 from4=0 span=0.3 rate=2e3 thit=1

* Targets: the four thresholds of the nominal channel at tt and code 16, in
* fC, as this bench prints them untrimmed without mismatch. Only their
* being common to every sample matters, because the rows judge the spread
* about the mean.
.param aim1=1.53 aim2=4.45 aim3=7.86 aim4=12.24 apply=0
.csparam aim1={aim1}
.csparam aim2={aim2}
.csparam aim3={aim3}
.csparam aim4={aim4}
.csparam apply={apply}

* ------------------------------------------------------------------ hit
* Held off until the gain run moves it to 10 us.
isens     in      0       pwl(0 0 {thit} 0 {thit + 2.5n} {q/2.5n} {thit + 5n} 0)

.control
set num_threads=1

* ------------------------------------------------------------------ gain
alterparam thit = 10u
alterparam span = 0
alterparam from1 = 0
alterparam from2 = 0
alterparam from3 = 0
alterparam from4 = 0
reset
save sh th1 th2 th3 th4
tran 1n 10.6u 9.5u
let base = 1e9
let low = 1e9
meas tran base avg v(sh) from=9.5u to=10u
meas tran low min v(sh) from=10u to=10.6u
if (base > 1e8) | (low > 1e8)
  echo "Error: the pulse measures failed"
  quit 1
end
let gain = 1000*(base - low)/(1e15*q)
if gain < 1
  echo "Error: no pulse seen on the shaper output"
  quit 1
end
set gain = "$&gain"
meas tran tap1 avg v(th1) from=9.5u to=10u
meas tran tap2 avg v(th2) from=9.5u to=10u
meas tran tap3 avg v(th3) from=9.5u to=10u
meas tran tap4 avg v(th4) from=9.5u to=10u
let tap1 = base - tap1
set tap1 = "$&tap1"
let tap2 = base - tap2
set tap2 = "$&tap2"
let tap3 = base - tap3
set tap3 = "$&tap3"
let tap4 = base - tap4
set tap4 = "$&tap4"

* ------------------------------------------------------------------ untrimmed, code 16
* 25 mV either side of the tap's depth plus 6 mV, the nominal comparator's
* own shift. Ramps take 50 ns steps, because with the usual 200 ns single
* trip points came out up to 0.7 mV off.
alterparam thit = 1
save hit1 hit2 hit3 hit4 sh sh1 sh2 sh3 sh4 vdd
alterparam span = 0.05
let start1 = $tap1 + 0.006 - 0.025
let start2 = $tap2 + 0.006 - 0.025
let start3 = $tap3 + 0.006 - 0.025
let start4 = $tap4 + 0.006 - 0.025
alterparam from1 = $&start1
alterparam from2 = $&start2
alterparam from3 = $&start3
alterparam from4 = $&start4
reset
tran 10n 30u 0 50n
let half = 0.5*v(vdd)[0]
let drop1 = v(sh) - v(sh1)
let drop2 = v(sh) - v(sh2)
let drop3 = v(sh) - v(sh3)
let drop4 = v(sh) - v(sh4)
let cross1 = 1e9
let cross2 = 1e9
let cross3 = 1e9
let cross4 = 1e9
meas tran cross1 find drop1 when v(hit1)=half rise=1 td=4.5u
meas tran cross2 find drop2 when v(hit2)=half rise=1 td=4.5u
meas tran cross3 find drop3 when v(hit3)=half rise=1 td=4.5u
meas tran cross4 find drop4 when v(hit4)=half rise=1 td=4.5u
if (cross1 > 1e8) | (cross2 > 1e8) | (cross3 > 1e8) | (cross4 > 1e8)
  echo "Error: a comparator did not trip at code 16"
  quit 1
end
set raw1 = "$&cross1"
set raw2 = "$&cross2"
set raw3 = "$&cross3"
set raw4 = "$&cross4"

* ------------------------------------------------------------------ carry, code 15
* The step from code 15 to 16 is the one that mismatch can close. The
* window runs from 15 mV short of the untrimmed trip to 1.5 mV past it. A
* start 4.5 mV short made a trip at ff_cold come out 1.8 mV late.
alterparam trim_drive code1 = 15
alterparam trim_drive code2 = 15
alterparam trim_drive code3 = 15
alterparam trim_drive code4 = 15
alterparam span = 0.0165
let start1 = $raw1 - 0.015
let start2 = $raw2 - 0.015
let start3 = $raw3 - 0.015
let start4 = $raw4 - 0.015
alterparam from1 = $&start1
alterparam from2 = $&start2
alterparam from3 = $&start3
alterparam from4 = $&start4
reset
tran 10n 14u 0 50n
let half = 0.5*v(vdd)[0]
let drop1 = v(sh) - v(sh1)
let drop2 = v(sh) - v(sh2)
let drop3 = v(sh) - v(sh3)
let drop4 = v(sh) - v(sh4)
let cross1 = 1e9
let cross2 = 1e9
let cross3 = 1e9
let cross4 = 1e9
meas tran cross1 find drop1 when v(hit1)=half rise=1 td=4.5u
meas tran cross2 find drop2 when v(hit2)=half rise=1 td=4.5u
meas tran cross3 find drop3 when v(hit3)=half rise=1 td=4.5u
meas tran cross4 find drop4 when v(hit4)=half rise=1 td=4.5u
if (cross1 > 1e8) | (cross2 > 1e8) | (cross3 > 1e8) | (cross4 > 1e8)
  echo "Error: a comparator did not trip at code 15"
  quit 1
end
set below1 = "$&cross1"
set below2 = "$&cross2"
set below3 = "$&cross3"
set below4 = "$&cross4"

* ------------------------------------------------------------------ full scale, code 31
* From 10 to 40 mV past the untrimmed trip, for an LSB of 0.7 to 2.6 mV.
alterparam trim_drive code1 = 31
alterparam trim_drive code2 = 31
alterparam trim_drive code3 = 31
alterparam trim_drive code4 = 31
alterparam span = 0.03
let start1 = $raw1 + 0.01
let start2 = $raw2 + 0.01
let start3 = $raw3 + 0.01
let start4 = $raw4 + 0.01
alterparam from1 = $&start1
alterparam from2 = $&start2
alterparam from3 = $&start3
alterparam from4 = $&start4
reset
tran 10n 20u 0 50n
let half = 0.5*v(vdd)[0]
let drop1 = v(sh) - v(sh1)
let drop2 = v(sh) - v(sh2)
let drop3 = v(sh) - v(sh3)
let drop4 = v(sh) - v(sh4)
let cross1 = 1e9
let cross2 = 1e9
let cross3 = 1e9
let cross4 = 1e9
meas tran cross1 find drop1 when v(hit1)=half rise=1 td=4.5u
meas tran cross2 find drop2 when v(hit2)=half rise=1 td=4.5u
meas tran cross3 find drop3 when v(hit3)=half rise=1 td=4.5u
meas tran cross4 find drop4 when v(hit4)=half rise=1 td=4.5u
if (cross1 > 1e8) | (cross2 > 1e8) | (cross3 > 1e8) | (cross4 > 1e8)
  echo "Error: a comparator did not trip at code 31"
  quit 1
end

* ------------------------------------------------------------------ codes
* code = 16 + (aim x gain - untrimmed trip) / LSB, rounded and held to
* 0 to 31, with the LSB from code 16 to code 31.
let lsb1 = (cross1 - $raw1)/15
set lsb1 = "$&lsb1"
let lsb2 = (cross2 - $raw2)/15
set lsb2 = "$&lsb2"
let lsb3 = (cross3 - $raw3)/15
set lsb3 = "$&lsb3"
let lsb4 = (cross4 - $raw4)/15
set lsb4 = "$&lsb4"
let code1 = floor(16.5 + (aim1*$gain/1000 - $raw1)/lsb1)
let code2 = floor(16.5 + (aim2*$gain/1000 - $raw2)/lsb2)
let code3 = floor(16.5 + (aim3*$gain/1000 - $raw3)/lsb3)
let code4 = floor(16.5 + (aim4*$gain/1000 - $raw4)/lsb4)
let code1 = (code1 gt 0)*code1 - (code1 gt 31)*(code1 - 31)
let code2 = (code2 gt 0)*code2 - (code2 gt 31)*(code2 - 31)
let code3 = (code3 gt 0)*code3 - (code3 gt 31)*(code3 - 31)
let code4 = (code4 gt 0)*code4 - (code4 gt 31)*(code4 - 31)
set code1 = "$&code1"
set code2 = "$&code2"
set code3 = "$&code3"
set code4 = "$&code4"
if apply > 0
  load $ROOT/build/trim/codes.raw
  let code1 = code1[$seed]
  let code2 = code2[$seed]
  let code3 = code3[$seed]
  let code4 = code4[$seed]
  set code1 = "$&code1"
  set code2 = "$&code2"
  set code3 = "$&code3"
  set code4 = "$&code4"
end

* ------------------------------------------------------------------ trimmed
* From 12 mV short of the trip that the code and the LSB predict to 5 mV
* past it.
alterparam trim_drive code1 = $code1
alterparam trim_drive code2 = $code2
alterparam trim_drive code3 = $code3
alterparam trim_drive code4 = $code4
alterparam span = 0.017
let start1 = $raw1 + ($code1 - 16)*$lsb1 - 0.012
let start2 = $raw2 + ($code2 - 16)*$lsb2 - 0.012
let start3 = $raw3 + ($code3 - 16)*$lsb3 - 0.012
let start4 = $raw4 + ($code4 - 16)*$lsb4 - 0.012
alterparam from1 = $&start1
alterparam from2 = $&start2
alterparam from3 = $&start3
alterparam from4 = $&start4
reset
tran 10n 14u 0 50n
let half = 0.5*v(vdd)[0]
let drop1 = v(sh) - v(sh1)
let drop2 = v(sh) - v(sh2)
let drop3 = v(sh) - v(sh3)
let drop4 = v(sh) - v(sh4)
let cross1 = 1e9
let cross2 = 1e9
let cross3 = 1e9
let cross4 = 1e9
meas tran cross1 find drop1 when v(hit1)=half rise=1 td=4.5u
meas tran cross2 find drop2 when v(hit2)=half rise=1 td=4.5u
meas tran cross3 find drop3 when v(hit3)=half rise=1 td=4.5u
meas tran cross4 find drop4 when v(hit4)=half rise=1 td=4.5u
if (cross1 > 1e8) | (cross2 > 1e8) | (cross3 > 1e8) | (cross4 > 1e8)
  echo "Error: a trimmed comparator did not trip near its prediction"
  quit 1
end

* ------------------------------------------------------------------ figures
let untrimmed1_fc = 1000*$raw1/$gain
let untrimmed2_fc = 1000*$raw2/$gain
let untrimmed3_fc = 1000*$raw3/$gain
let untrimmed4_fc = 1000*$raw4/$gain
let th1_fc = 1000*cross1/$gain
let th2_fc = 1000*cross2/$gain
let th3_fc = 1000*cross3/$gain
let th4_fc = 1000*cross4/$gain
let miss1_fc = abs(th1_fc - aim1)
let miss2_fc = abs(th2_fc - aim2)
let miss3_fc = abs(th3_fc - aim3)
let miss4_fc = abs(th4_fc - aim4)
let lsb_mv = 250*($lsb1 + $lsb2 + $lsb3 + $lsb4)
let carry = vector(4)
let carry[0] = ($raw1 - $below1)/$lsb1
let carry[1] = ($raw2 - $below2)/$lsb2
let carry[2] = ($raw3 - $below3)/$lsb3
let carry[3] = ($raw4 - $below4)/$lsb4
let carry_lsb = vecmin(carry)
echo gain_mv_fc = $gain
echo code1 = $code1
echo code2 = $code2
echo code3 = $code3
echo code4 = $code4
print lsb_mv carry_lsb
print untrimmed1_fc untrimmed2_fc untrimmed3_fc untrimmed4_fc
print th1_fc th2_fc th3_fc th4_fc
print miss1_fc miss2_fc miss3_fc miss4_fc
.endc
.end

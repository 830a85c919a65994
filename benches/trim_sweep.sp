* ----------------------------------------------------------------------------
* trim_sweep.sp  trip point of each comparator at every trim code
* ----------------------------------------------------------------------------
* As the offset bench, with each comparator on its own shift source, so
* that it can be ramped through a short window around its own trip point.
* Ramps take 50 ns steps, because with the usual 200 ns single trip points
* came out up to 0.7 mV (half an LSB) off.

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/quantizer.spice
.include $ROOT/benches/trim_windows.spice
.param q=5.8f
.csparam q={q}
.param from1=0 from2=0 from3=0 from4=0 span=0.3 rate=2e3 thit=1

* ------------------------------------------------------------------ hit
* Held off until the gain run moves it to 10 us.
isens     in      0       pwl(0 0 {thit} 0 {thit + 2.5n} {q/2.5n} {thit + 5n} 0)

.control
set num_threads=1
let code = 0
let trip1 = vector(32)
let trip2 = vector(32)
let trip3 = vector(32)
let trip4 = vector(32)
save hit1 hit2 hit3 hit4 sh sh1 sh2 sh3 sh4 vdd

* ------------------------------------------------------------------ code 16 over the whole span
* Only a first estimate, so the usual step will do.
reset
tran 10n 157u 0 200n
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

* ------------------------------------------------------------------ codes 0 and 31
* From 10 to 40 mV either side, for an LSB of 0.7 to 2.4 mV.
set centre1 = "$&cross1"
set centre2 = "$&cross2"
set centre3 = "$&cross3"
set centre4 = "$&cross4"
alterparam trim_drive code1 = 0
alterparam trim_drive code2 = 0
alterparam trim_drive code3 = 0
alterparam trim_drive code4 = 0
alterparam span = 0.03
let start1 = $centre1 - 0.04
let start2 = $centre2 - 0.04
let start3 = $centre3 - 0.04
let start4 = $centre4 - 0.04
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
  echo "Error: a comparator did not trip at code 0"
  quit 1
end
set first1 = "$&cross1"
set first2 = "$&cross2"
set first3 = "$&cross3"
set first4 = "$&cross4"
alterparam trim_drive code1 = 31
alterparam trim_drive code2 = 31
alterparam trim_drive code3 = 31
alterparam trim_drive code4 = 31
alterparam span = 0.03
let start1 = $centre1 + 0.01
let start2 = $centre2 + 0.01
let start3 = $centre3 + 0.01
let start4 = $centre4 + 0.01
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
set last1 = "$&cross1"
set last2 = "$&cross2"
set last3 = "$&cross3"
set last4 = "$&cross4"

* ------------------------------------------------------------------ every code
* An 8 mV window around the straight line from code 0 to code 31.
while code < 32
  alterparam trim_drive code1 = $&code
  alterparam trim_drive code2 = $&code
  alterparam trim_drive code3 = $&code
  alterparam trim_drive code4 = $&code
  alterparam span = 0.008
  let start1 = $first1 + code*($last1 - $first1)/31 - 0.004
  let start2 = $first2 + code*($last2 - $first2)/31 - 0.004
  let start3 = $first3 + code*($last3 - $first3)/31 - 0.004
  let start4 = $first4 + code*($last4 - $first4)/31 - 0.004
  alterparam from1 = $&start1
  alterparam from2 = $&start2
  alterparam from3 = $&start3
  alterparam from4 = $&start4
  reset
  tran 10n 9u 0 50n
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
    echo "Error: a comparator did not trip within 4 mV of its line"
    quit 1
  end
  set c1 = "$&cross1"
  set c2 = "$&cross2"
  set c3 = "$&cross3"
  set c4 = "$&cross4"
  setplot const
  let trip1[code] = 1000*$c1
  let trip2[code] = 1000*$c2
  let trip3[code] = 1000*$c3
  let trip4[code] = 1000*$c4
  let code = code + 1
end

* ------------------------------------------------------------------ steps
* The LSB is the end-to-end slope, the reach the smaller side of the
* range, and the DNL the smallest step against the LSB.
let step1 = trip1[1,31] - trip1[0,30]
let step2 = trip2[1,31] - trip2[0,30]
let step3 = trip3[1,31] - trip3[0,30]
let step4 = trip4[1,31] - trip4[0,30]
let lsb = vector(4)
let lsb[0] = (trip1[31] - trip1[0])/31
let lsb[1] = (trip2[31] - trip2[0])/31
let lsb[2] = (trip3[31] - trip3[0])/31
let lsb[3] = (trip4[31] - trip4[0])/31
let reach = vector(8)
let reach[0] = trip1[16] - trip1[0]
let reach[1] = trip1[31] - trip1[16]
let reach[2] = trip2[16] - trip2[0]
let reach[3] = trip2[31] - trip2[16]
let reach[4] = trip3[16] - trip3[0]
let reach[5] = trip3[31] - trip3[16]
let reach[6] = trip4[16] - trip4[0]
let reach[7] = trip4[31] - trip4[16]
let dnl = vector(4)
let dnl[0] = vecmin(step1)/lsb[0] - 1
let dnl[1] = vecmin(step2)/lsb[1] - 1
let dnl[2] = vecmin(step3)/lsb[2] - 1
let dnl[3] = vecmin(step4)/lsb[3] - 1
print trip1 trip2 trip3 trip4 > trips.txt

* ------------------------------------------------------------------ gain
alterparam thit = 10u
alterparam span = 0
alterparam from1 = 0
alterparam from2 = 0
alterparam from3 = 0
alterparam from4 = 0
alterparam trim_drive code1 = 16
alterparam trim_drive code2 = 16
alterparam trim_drive code3 = 16
alterparam trim_drive code4 = 16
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

* ------------------------------------------------------------------ figures
let trim_lsb_mv = mean(const.lsb)
let trim_lsb_fc = trim_lsb_mv/$gain
let trim_lsb_spread_pct = 100*(vecmax(const.lsb) - vecmin(const.lsb))/trim_lsb_mv
let trim_reach_fc = vecmin(const.reach)/$gain
let trim_dnl_lsb = vecmin(const.dnl)
echo gain_mv_fc = $gain
print trim_lsb_mv trim_lsb_fc trim_lsb_spread_pct trim_reach_fc trim_dnl_lsb
.endc
.end

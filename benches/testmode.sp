* ----------------------------------------------------------------------------
* testmode.sp  sixteen test injections through the sequencer and the channel
* ----------------------------------------------------------------------------
* The tester reads the counts once before the first group, then runs four
* groups of four injections at 3.2, 6.5, 10.5 and 16.0 fC through the
* self-test sequencer and reads each group's counts through it. A 10 fC
* sensor hit after the last read gives the sensor gain of this run.

.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/sequencer.spice
.include $ROOT/benches/test_charges.spice
.param cdet=0.5p ileak=1n

* ------------------------------------------------------------------ timing
* The counters leave reset and the first group starts once the channel has
* settled from the supply ramp, which takes up to 28 us. Each injection waits
* for the CSA's return to within 2 mV of its rest after the release edge,
* which the inject bench measures. At ss_cold, the slowest corner, that takes
* 4.2, 5.1, 6.1 and 7.3 us for the four charges, so with the 1 us strobe the
* groups are spaced 6, 7, 8 and 9 us. A group ends one spacing after its last
* strobe. test_lo moves 0.6 us after that, the settings 1 us later, and the
* next start follows 1 us after the settings. The read before the first
* group comes 0.7 us after test_lo leaves test_hi, so a charge from that
* step would be counted there.
.param tick=10n
.param g1=45u  s1=6u
.param tpread={g1 - 1.2u}
.param g2={g1 + 4*s1 + 2.6u}  s2=7u
.param g3={g2 + 4*s2 + 2.6u}  s3=8u
.param g4={g3 + 4*s3 + 2.6u}  s4=9u
.param tread={g4 + 4*s4 + 0.5u}
.param tsensor={tread + 0.2u}
.param tend={tsensor + 1.5u}
.csparam g1={g1} g2={g2} g3={g3} g4={g4} tpread={tpread}
.csparam tread={tread} tsensor={tsensor} tend={tend} supply={vdd}

* ------------------------------------------------------------------ time step
* At ss_cold a 1 ns step gave the same counts, moved the smallest test
* distance by 0.003 fC and each crossing time by at most 0.34 ns, and took
* twice as long, so the bench keeps 2 ns (`make testmode-step`).
.param tstep=2n
.csparam tstep={tstep}

* ------------------------------------------------------------------ channel
vdd       vdd     0       pwl(0 0 10u {vdd})
xfix      vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi
+ hit1 hit2 hit3 hit4 fixture cdet={cdet} ileak={ileak}
xch       vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi test_lo inject
+ hit1 hit2 hit3 hit4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4
+ channel

* ------------------------------------------------------------------ test level
xlevel    test_lo 0       test_level move1={g1 - 2u} move2={g2 - 2u} move3={g3 - 2u}
+ move4={g4 - 2u}

* ------------------------------------------------------------------ sequencer settings
* Four strobes of 1 us a group, spaced as above, in clk cycles. The read
* before the first group has no strobe.
xpulses   p7 p6 p5 p4 p3 p2 p1 p0 0 setting8
+ first=0 value1=4 value2=4 value3=4 value4=4
+ move1={g1 - 1u} move2={g2 - 1u} move3={g3 - 1u} move4={g4 - 1u}
xspacing  s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 0 setting16
+ first={s1/tick} value1={s1/tick} value2={s2/tick} value3={s3/tick} value4={s4/tick}
+ move1={g1 - 1u} move2={g2 - 1u} move3={g3 - 1u} move4={g4 - 1u}
xwidth    w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 0 setting16
+ first={1u/tick} value1={1u/tick} value2={1u/tick} value3={1u/tick} value4={1u/tick}
+ move1={g1 - 1u} move2={g2 - 1u} move3={g3 - 1u} move4={g4 - 1u}

* ------------------------------------------------------------------ start and reset
* start is high for 100 ns at the read and at each group.
vstart    start_s 0       pwl(0 0
+ {tpread} 0 {tpread + 2n} {vdd} {tpread + 0.1u} {vdd} {tpread + 0.1u + 2n} 0
+ {g1} 0 {g1 + 2n} {vdd} {g1 + 0.1u} {vdd} {g1 + 0.1u + 2n} 0
+ {g2} 0 {g2 + 2n} {vdd} {g2 + 0.1u} {vdd} {g2 + 0.1u + 2n} 0
+ {g3} 0 {g3 + 2n} {vdd} {g3 + 0.1u} {vdd} {g3 + 0.1u + 2n} 0
+ {g4} 0 {g4 + 2n} {vdd} {g4 + 0.1u} {vdd} {g4 + 0.1u + 2n} 0)
rstart    start_s start   100
* rst_n is high for 0.1 us at the start so that the configuration register
* sees it fall. The clock runs inside Icarus at one tick a cycle.
vreset    rst_s   0       pwl(0 0 10n {vdd} 100n {vdd} 110n 0 40u 0 40.01u {vdd})
rreset    rst_s   rst_n   100

* ------------------------------------------------------------------ logic
xlogic    vdd 0 rst_n start
+ p7 p6 p5 p4 p3 p2 p1 p0
+ s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+ w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+ hit1 hit2 hit3 hit4 inject busy done cnt1 cnt2 cnt3 cnt4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4
+ testmode_logic

* ------------------------------------------------------------------ sensor hit
isensor   in      0       pwl(0 0 {tsensor} 0 {tsensor + 2.5n} 4u {tsensor + 5n} 0)

.control
set num_threads=1
save v(xch.sh) v(hit1) v(hit2) v(hit3) v(hit4)
+ v(inject) v(done) v(cnt1) v(cnt2) v(cnt3) v(cnt4)
tran $&tstep $&tend

* ------------------------------------------------------------------ sensor gain
let from = tsensor - 0.5u
let to = tsensor + 0.5u
meas tran sensor_base avg v(xch.sh) from=$&from to=$&tsensor
meas tran sensor_low  min v(xch.sh) from=$&tsensor to=$&to
let sensor_gain = (sensor_base - sensor_low) / 10
let sensor_gain_mv_fc = 1000 * sensor_gain

* ------------------------------------------------------------------ strobe times
* A failed measure keeps its old value, so each starts from a sentinel that
* stops the run.
let half_supply = 0.5 * supply
let strobe = vector(16)
let index = 0
while index lt 16
  let strobe_at = 1e9
  let rising = index + 1
  meas tran strobe_at when v(inject)=$&half_supply rise=$&rising
  if strobe_at > 1e8
    echo "error: the strobe measure of injection $&index failed"
    quit 1
  end
  let strobe[index] = strobe_at
  let index = index + 1
end

* ------------------------------------------------------------------ crossing times
* From the first strobe of each group to the rise of that group's own hit,
* for the time-step record.
let cross = vector(4)
let group = 0
while group lt 4
  let strobe_at = strobe[4 * group]
  let hit_at = 1e9
  let number = group + 1
  meas tran hit_at when v(hit$&number)=$&half_supply rise=1 from=$&strobe_at
  if hit_at > 1e8
    echo "error: the crossing measure of group $&group failed"
    quit 1
  end
  let cross[group] = hit_at - strobe_at
  let group = group + 1
end

* ------------------------------------------------------------------ counts
* The read before the first group must find nothing counted since reset.
* Each group's counts are read through the sequencer after its done, and
* belong in that group's bin alone.
let before1 = g2 - 0.1u
let before2 = g3 - 0.1u
let before3 = g4 - 0.1u
let before0 = g1 - 0.1u
compose read_at values $&before0 $&before1 $&before2 $&before3 $&tread
source $ROOT/benches/measure/counts.ctl
let group_level = level
let early = 0
let misbinned = 0
let own = vector(4)
let group = 0
while group lt 4
  let first = 4 * group + 4
  let last = first + 3
  let final_level = group_level[$&first,$&last]
  if group eq 0
    let early_level = group_level[0,3]
  else
    let early_level = vector(4) * 0
  end
  let expected = vector(4) * 0
  let expected[group] = 4
  source $ROOT/benches/measure/misbinned.ctl
  let early_group = early
  let misbinned_group = misbinned
  let own[group] = count[group]
  if group eq 0
    let early_total = early_group
    let misbinned_total = misbinned_group
  else
    let misbinned_total = misbinned_total + misbinned_group
  end
  let group = group + 1
end
let early = early_total
let misbinned = misbinned_total

* ------------------------------------------------------------------ figures
let count1 = own[0]
let count2 = own[1]
let count3 = own[2]
let count4 = own[3]
print sensor_gain_mv_fc
let cross1_ns = 1e9 * cross[0]
let cross2_ns = 1e9 * cross[1]
let cross3_ns = 1e9 * cross[2]
let cross4_ns = 1e9 * cross[3]
print cross1_ns cross2_ns cross3_ns cross4_ns
print count1 count2 count3 count4 early misbinned
.endc
.end
